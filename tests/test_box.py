import pytest

from conftest import LIMITS
from ellnoisesizer.kit import DEVICES
from ellnoisesizer.ngspice import Job, corner_header, run
from ellnoisesizer.spec import load_corners



def box(device):
    narrow = device.narrow_width_um - 0.01
    # the four corners of the box and the two of its narrow notch
    return [(device.width_min_um, device.length_min_um), (device.width_min_um, device.narrow_length_max_um),
            (narrow, device.narrow_length_max_um), (device.narrow_width_um, device.length_max_um),
            (device.width_max_um, device.length_min_um), (device.width_max_um, device.length_max_um)]


@pytest.mark.parametrize("corner", load_corners(LIMITS), ids=lambda corner: corner.name)
def test_every_device_runs_at_the_corners_of_its_box(tmp_path, corner):
    # the runner fails on any Fatal or Error line, such as "Pclm is not positive"
    lines = [f"* corners of the device box at {corner.name}"] + corner_header(corner)
    for index, device in enumerate(DEVICES.values()):
        sign = "-" if device.polarity == "p" else ""
        lines += [f"vg{index} g{index} 0 dc {sign}0.9", f"vd{index} e{index} 0 dc {sign}0.9"]
        for size, (width, length) in enumerate(box(device)):
            device.check_size(width, length)
            lines.append(f"x{index}_{size} e{index} g{index} 0 0 {device.model} w={width:g} l={length:g}")
    lines += [".control", "set num_threads=1", "op", "wrdata op.txt v(g0)", ".endc", ".end"]
    run(Job(f"box {corner.name}", "\n".join(lines) + "\n", tmp_path / "run", ["op.txt"]))
