"""CPU time to build the mirror synapse as its unit count grows."""

import sys
import time
from pathlib import Path

from ..errors import ToolError
from .cells import build
from .placement import MAX_UNITS, Floorplan, FloorplanError, abba_sequence, load_floorplan, place

FLOORPLAN = Path("cells") / "mirror_synapse" / "floorplan.toml"
UNITS = (8, 32, 64)


def scaled(path: str | Path, units: int) -> Floorplan:
    """The floorplan with every device of every group at `units` units, rows kept."""
    if not isinstance(units, int) or isinstance(units, bool) or not 1 <= units <= MAX_UNITS:
        raise FloorplanError(f"{units!r} units a device is outside 1 to {MAX_UNITS}")
    floorplan = load_floorplan(path)
    for group in floorplan.groups:
        for spec in group.devices.values():
            spec["count"] = units
        group.sequence = abba_sequence({name: spec["count"] for name, spec in group.devices.items()},
                                       len(group.sequence))
        place(group)
    return floorplan


def build_time(path: str | Path, units: int) -> float:
    """CPU seconds of one build (placement, drawing and routing) at `units` units a device."""
    start = time.process_time()
    build(scaled(path, units))
    return time.process_time() - start


def growth(times: dict[int, float]) -> float:
    """Time at the most units over the time at the fewest."""
    if len(times) < 2:
        raise ValueError(f"growth needs times at two unit counts, got {sorted(times)}")
    fewest, most = min(times), max(times)
    if times[fewest] <= 0:
        raise ValueError(f"the build at {fewest} units took no measurable CPU time")
    return times[most] / times[fewest]


def main(argv=None) -> int:
    path = Path(argv[0]) if argv else FLOORPLAN
    try:
        times = {units: build_time(path, units) for units in UNITS}
    except ToolError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    for units, seconds in times.items():
        print(f"{path.parent.name}, {units} units a device: {seconds:.2f} s CPU")
    # linear growth in the unit count would give the ratio of the counts
    print(f"{max(UNITS)} to {min(UNITS)} units: {growth(times):.1f} (linear {max(UNITS) // min(UNITS)})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
