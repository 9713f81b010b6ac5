"""Pelgrom coefficients from fixed-seed Monte Carlo of current-biased pairs."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.stats import norm

from ..kit import Device
from ..ngspice import Job, SimulationError, corner_header, read_table
from ..spec import Corner
from .dc import FitError

# W and L varied apart, so that the two edge terms can be told from the area term
SIZES = ((0.42, 1.0), (1.0, 1.0), (4.0, 1.0), (10.0, 1.0), (1.0, 0.5), (1.0, 4.0), (1.0, 10.0), (10.0, 10.0))
WEAK_INVERSION = 0.01
STRONG_INVERSION = 20.0
# the gate-voltage slope dVGS/dln(ID) is read from a step of 2% in the current
CURRENT_STEP = 1.02
COMMITTED_SEEDS = range(1, 201)
CHECK_SEEDS = range(1, 41)
CONFIDENCE = 0.95


def instance(device: Device, device_index: int, size_index: int, side: str) -> str:
    return f"{device_index}_{size_index}_{side}"


def pair_lines(devices: list[Device], currents: dict) -> tuple[list[str], list[str]]:
    """Diode-connected pairs fed by current sources, and the nodes whose voltages are VGS."""
    lines, nodes = [], []
    for device_index, device in enumerate(devices):
        for size_index, (width, length) in enumerate(SIZES):
            device.check_size(width, length)
            for side in "ab":
                name = instance(device, device_index, size_index, side)
                current = currents[device.name][size_index]
                if device.polarity == "n":
                    lines.append(f"i{name} 0 n{name} dc {current:.6g}")
                else:
                    lines.append(f"i{name} n{name} 0 dc {current:.6g}")
                lines.append(f"x{name} n{name} n{name} 0 0 {device.model} w={width:g} l={length:g}")
                nodes.append(f"v(n{name})")
    return lines, nodes


def alter_lines(devices: list[Device], currents: dict, scale: float) -> list[str]:
    return [f"alter i{instance(device, device_index, size_index, side)} dc = {currents[device.name][size_index] * scale:.6g}"
            for device_index, device in enumerate(devices)
            for size_index in range(len(SIZES)) for side in "ab"]


def pair_job(devices: list[Device], corner: Corner, weak: dict, strong: dict, seed: int | None,
             folder: Path) -> Job:
    """One Monte Carlo sample (or, without a seed, the nominal run with the 2% current steps)."""
    label = f"seed {seed}" if seed is not None else "nominal"
    lines = [f"* pairs of {', '.join(device.name for device in devices)}, {label}, written by ellnoisesizer devices"]
    lines += corner_header(corner, seed=seed)
    body, nodes = pair_lines(devices, weak)
    lines += body
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    steps = [("weak", weak, 1.0), ("strong", strong, 1.0)]
    if seed is None:
        steps += [("weak_step", weak, CURRENT_STEP), ("strong_step", strong, CURRENT_STEP)]
    expected = []
    for name, currents, scale in steps:
        lines += alter_lines(devices, currents, scale)
        lines += ["op", f"wrdata {name}.txt {' '.join(nodes)}", "destroy all"]
        expected.append(f"{name}.txt")
    lines += [".endc", ".end"]
    return Job(f"pairs {label}", "\n".join(lines) + "\n", folder, expected)


def pair_currents(devices: list[Device], specific: dict[str, float], inversion: float) -> dict:
    """Drain current of each size at one inversion coefficient, from Ispec per square."""
    return {device.name: [inversion * specific[device.name] * width / length for width, length in SIZES]
            for device in devices}


def read_gates(devices: list[Device], folder: Path, name: str) -> np.ndarray:
    """|VGS| of shape (devices, sizes, 2)."""
    count = len(devices) * len(SIZES) * 2
    _, nodes = pair_lines(devices, {device.name: [1.0] * len(SIZES) for device in devices})
    table = read_table(folder / name, columns=nodes, rows=1)
    if len(nodes) != count:
        raise SimulationError(f"{folder / name}: {len(nodes)} nodes, {count} expected")
    return np.abs(np.array([table[node][0] for node in nodes])).reshape(len(devices), len(SIZES), 2)


@dataclass
class Samples:
    """Per device and size: samples of dVT (V) and dbeta/beta, and the slopes used to split them."""

    threshold: np.ndarray
    gain: np.ndarray
    slope_weak: np.ndarray
    slope_strong: np.ndarray


def split_samples(weak: np.ndarray, strong: np.ndarray, slope_weak: np.ndarray, slope_strong: np.ndarray) -> Samples:
    """dVGS(I) = dVT - s(I) dbeta/beta at two currents gives dVT and dbeta/beta of every sample.

    weak and strong have shape (seeds, devices, sizes, 2); the slopes s = dVGS/dln(ID) have shape
    (devices, sizes).
    """
    difference_weak = weak[..., 0] - weak[..., 1]
    difference_strong = strong[..., 0] - strong[..., 1]
    spread = slope_strong - slope_weak
    if np.any(spread <= 0):
        raise FitError("the strong-inversion slope dVGS/dln(ID) does not exceed the weak-inversion one")
    gain = (difference_weak - difference_strong) / spread
    threshold = difference_weak + slope_weak * gain
    return Samples(threshold, gain, slope_weak, slope_strong)


def fit_pelgrom(widths, lengths, sigmas, samples: int) -> dict:
    """sigma(dVT) = A_VT (1 + a_L/L)(1 + a_W/W) / sqrt(WL), least squares on the relative error."""
    widths, lengths, sigmas = (np.asarray(values, dtype=float) for values in (widths, lengths, sigmas))
    if sigmas.size < 4 or not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise FitError("the Pelgrom fit needs at least four positive sigmas")
    if len(set(widths)) < 2 or len(set(lengths)) < 2:
        raise FitError("the Pelgrom fit needs W and L varied apart")
    if samples < 3:
        raise FitError(f"{samples} samples are too few for a sigma")
    area = np.sqrt(widths * lengths)

    def model(parameters):
        coefficient, edge_length, edge_width = parameters
        return coefficient * (1 + edge_length / lengths) * (1 + edge_width / widths) / area

    start = [float(np.median(sigmas * area)), 0.0, 0.0]
    solution = least_squares(lambda parameters: model(parameters) / sigmas - 1.0, start,
                             bounds=([0.0, -0.3, -0.3], [np.inf, 5.0, 5.0]))
    if not solution.success:
        raise FitError(f"Pelgrom fit did not converge: {solution.message}")
    coefficient, edge_length, edge_width = solution.x
    error = model(solution.x) / sigmas - 1.0

    # each sigma of N samples is uncertain by 1/sqrt(2(N - 1)) of itself, and the covariance of the
    # fit carries that into A_VT together with its trade against a_L and a_W
    jacobian = solution.jac
    try:
        covariance = np.linalg.inv(jacobian.T @ jacobian) / (2.0 * (samples - 1))
    except np.linalg.LinAlgError:
        raise FitError("the Pelgrom fit's parameters cannot be told apart at these sizes") from None
    half_width = norm.ppf(0.5 + CONFIDENCE / 2) * np.sqrt(covariance[0, 0])
    low, high = coefficient - half_width, coefficient + half_width
    return {"a_vt": float(coefficient), "a_vt_low": float(low), "a_vt_high": float(high),
            "a_l": float(edge_length), "a_w": float(edge_width),
            "rms": float(np.sqrt(np.mean(error ** 2))), "worst": float(error[np.argmax(np.abs(error))]),
            "fitted": [float(value) for value in model(solution.x)]}


def mean_sigma_error(sizes: int, samples: int) -> float:
    """95% half-width of the geometric mean of sigmas from independent sizes of N samples each."""
    return float(norm.ppf(0.5 + CONFIDENCE / 2) / np.sqrt(2.0 * sizes * (samples - 1)))


def fit_beta(widths, lengths, sigmas) -> dict:
    """sigma(dbeta/beta) = A_beta / sqrt(WL), weighted by relative error."""
    area = np.sqrt(np.asarray(widths, dtype=float) * np.asarray(lengths, dtype=float))
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.size < 2 or not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise FitError("the A_beta fit needs at least two positive sigmas")
    # minimising sum((A / (sqrt(WL) sigma) - 1)^2) has this closed form
    ratio = 1.0 / (area * sigmas)
    coefficient = float(np.sum(ratio) / np.sum(ratio ** 2))
    error = coefficient * ratio - 1.0
    return {"a_beta": coefficient, "rms": float(np.sqrt(np.mean(error ** 2))),
            "worst": float(error[np.argmax(np.abs(error))])}


class Mismatch:
    """The sizer's view of one device's matching: sigma of a pair's dVT and dbeta/beta."""

    def __init__(self, device: str, fit: dict):
        self.device = device
        self.fit = fit
        widths = [width for width, _ in SIZES]
        lengths = [length for _, length in SIZES]
        self.width_range = (min(widths), max(widths))
        self.length_range = (min(lengths), max(lengths))

    def check(self, width_um: float, length_um: float) -> None:
        for label, value, (low, high) in (("W", width_um, self.width_range), ("L", length_um, self.length_range)):
            if not isinstance(value, (int, float)) or not np.isfinite(value) or not low <= value <= high:
                raise FitError(f"{self.device}: {label} = {value} um is outside the Pelgrom fit's "
                               f"{low:g} to {high:g} um")

    def sigma_threshold(self, width_um: float, length_um: float) -> float:
        """sigma of dVT between two devices, in V."""
        self.check(width_um, length_um)
        fit = self.fit["threshold"]
        return fit["a_vt"] * (1 + fit["a_l"] / length_um) * (1 + fit["a_w"] / width_um) / np.sqrt(width_um * length_um)

    def sigma_gain(self, width_um: float, length_um: float) -> float:
        """sigma of dbeta/beta between two devices."""
        self.check(width_um, length_um)
        return self.fit["gain"]["a_beta"] / np.sqrt(width_um * length_um)


# the kit's own mismatch of one device: sw_mm_vth0 of continuous/models_global.spice over
# sqrt(WL), and for nfet_01v8 the geometry factor that its delvto line in continuous/models_fet.spice
# puts on the whole threshold term; a pair differs by sqrt(2) times that
CARD_MISMATCH = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3, "pfet_01v8_lvt": 1.089e-2}
CARD_TOLERANCE = 0.2


def card_sigma(name: str, width_um: float, length_um: float) -> float:
    if name not in CARD_MISMATCH:
        raise FitError(f"no card mismatch expression for {name}")
    sigma = CARD_MISMATCH[name] / np.sqrt(width_um * length_um)
    if name == "nfet_01v8":
        sigma *= (0.064 / length_um + 0.992) * (0.245 / width_um + 0.965) * (0.056 / (width_um * length_um) + 0.999)
    return float(np.sqrt(2.0) * sigma)


def worst_ratio(fitted, card) -> float:
    """The ratio of fitted to card sigma that lies furthest from one, on either side."""
    ratios = np.asarray(fitted, dtype=float) / np.asarray(card, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise FitError("no finite ratio of fitted to card sigma")
    return float(ratios[np.argmax(np.abs(ratios - 1.0))])


def typical_specific_current(committed: dict) -> float:
    """Median Ispec per square of the committed EKV fits at tt."""
    table = committed["dc"]["tt"]
    values = [ispec * length / width
              for row, length in zip(table["ispec"], committed["lengths"])
              for ispec, width in zip(row, committed["widths"])]
    return float(np.median(values))


def pelgrom_jobs(devices: list[Device], corner: Corner, specific: dict, seeds, root: Path) -> list[Job]:
    weak = pair_currents(devices, specific, WEAK_INVERSION)
    strong = pair_currents(devices, specific, STRONG_INVERSION)
    jobs = [pair_job(devices, corner, weak, strong, None, root / "nominal")]
    jobs += [pair_job(devices, corner, weak, strong, seed, root / f"seed{seed}") for seed in seeds]
    return jobs


def read_pelgrom(devices: list[Device], seeds, root: Path) -> Samples:
    nominal = root / "nominal"
    slope_weak = (read_gates(devices, nominal, "weak_step.txt") - read_gates(devices, nominal, "weak.txt"))[..., 0]
    slope_strong = (read_gates(devices, nominal, "strong_step.txt") - read_gates(devices, nominal, "strong.txt"))[..., 0]
    slope_weak, slope_strong = slope_weak / np.log(CURRENT_STEP), slope_strong / np.log(CURRENT_STEP)
    weak = np.array([read_gates(devices, root / f"seed{seed}", "weak.txt") for seed in seeds])
    strong = np.array([read_gates(devices, root / f"seed{seed}", "strong.txt") for seed in seeds])
    return split_samples(weak, strong, slope_weak, slope_strong)


def fit_mismatch(devices: list[Device], samples: Samples) -> dict:
    widths = [width for width, _ in SIZES]
    lengths = [length for _, length in SIZES]
    count = samples.threshold.shape[0]
    result = {}
    for index, device in enumerate(devices):
        threshold = np.std(samples.threshold[:, index, :], axis=0, ddof=1)
        gain = np.std(samples.gain[:, index, :], axis=0, ddof=1)
        fit = fit_pelgrom(widths, lengths, threshold, count)
        card = [card_sigma(device.name, width, length) for width, length in SIZES]
        result[device.name] = {
            "samples": count,
            "threshold": {key: value for key, value in fit.items() if key != "fitted"},
            "gain": fit_beta(widths, lengths, gain),
            "sizes": {"w": widths, "l": lengths, "sigma_vt": threshold.tolist(), "fitted_vt": fit["fitted"],
                      "card_vt": card, "sigma_beta": gain.tolist(),
                      "slope_weak": samples.slope_weak[index].tolist(),
                      "slope_strong": samples.slope_strong[index].tolist()},
        }
    return result
