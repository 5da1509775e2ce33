import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import line, spice  # noqa: E402

CELLS = ["delay_stage", "out_buffer", "sense_buffer"]


def main():
    corner = spice.corner_from_env(cells=CELLS)
    points = [line.Point(coarse, fine) for coarse in range(line.COARSE_TOP + 1) for fine in (0, line.FINE_TOP)]
    try:
        table = line.sweep(points, corner, "line")
        figures = line.line_figures(table)
    except (spice.SimulationError, line.LineError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    with open(corner.folder / "code_table.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["coarse", "fine", "delay_ps"])
        for point, delay in table.items():
            writer.writerow([point.coarse, point.fine, f"{delay * 1e12:.3f}"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s at {corner.name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
