"""Line bench: tap0 to tap4 rising delay over the code range, with every tap loaded as in the top level."""

import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import line, spice  # noqa: E402

CELLS = ["delay_stage", "out_buffer", "sense_buffer"]
PERIOD_600_PS = 1e6 / 600
MID_COARSE = 16


def figures(table):
    def delay(coarse, fine):
        return table[line.Point(coarse, fine)] * 1e12

    top, bottom = line.FINE_TOP, 0
    gaps = [delay(k, top) - delay(k + 1, bottom) for k in range(line.COARSE_TOP)]
    ranges = [(delay(k, top) - delay(k, bottom)) / (delay(k + 1, bottom) - delay(k, bottom)) for k in range(line.COARSE_TOP)]
    return {
        "fmax_mhz": 1e6 / delay(0, bottom),
        "fmin_mhz": 1e6 / delay(line.COARSE_TOP, top),
        "overlap_ps": min(gaps),
        "fine_step_ps": (delay(MID_COARSE, top) - delay(MID_COARSE, bottom)) / line.FINE_TOP,
        "coarse_step_ps": (delay(line.COARSE_TOP, bottom) - delay(0, bottom)) / line.COARSE_TOP,
        "fine_range_steps": min(ranges),
        "delay_bottom_ps": delay(0, bottom),
        "delay_top_ps": delay(line.COARSE_TOP, top),
        "top_delay_t600": delay(line.COARSE_TOP, top) / PERIOD_600_PS,
    }


def main():
    corner = spice.corner_from_env(cells=CELLS)
    points = [line.Point(coarse, fine) for coarse in range(line.COARSE_TOP + 1) for fine in (0, line.FINE_TOP)]
    try:
        table = line.sweep(points, corner, "line")
    except (spice.SimulationError, line.LineError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    with open(corner.folder / "code_table.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["coarse", "fine", "delay_ps"])
        for point, delay in table.items():
            writer.writerow([point.coarse, point.fine, f"{delay * 1e12:.3f}"])

    for name, value in figures(table).items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s at {corner.name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
