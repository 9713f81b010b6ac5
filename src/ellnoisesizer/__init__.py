"""Noise- and mismatch-driven sizing and layout of subthreshold neuron cells on SKY130."""

__version__ = "0.1.0"
