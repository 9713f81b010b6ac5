"""Device layer: sweeps of the kit's transistors and passives in ngspice, and the fits that the sizer uses."""
