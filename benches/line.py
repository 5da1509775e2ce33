import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import line, measure, spice  # noqa: E402

CELLS = ["delay_stage", "code_register", "code_driver", "out_buffer", "sense_buffer", "averager"]


def main():
    corner = spice.corner_from_env(cells=CELLS)
    points = [line.Point(coarse, fine) for coarse in range(line.COARSE_TOP + 1) for fine in (0, line.FINE_TOP)]
    try:
        table = line.sweep(points, corner, "line")
        figures = line.line_figures(table)

        # duty through each stage near the 600 MHz lock
        lock = line.lock_point(table, 1e-6 / line.DUTY_MHZ)
        changes, figures["stage_duty_distortion_pct"] = line.duty_distortion(corner, lock, "line_duty")
        figures["duty_coarse"], figures["duty_fine"] = lock.coarse, lock.fine
        for stage, change in enumerate(changes, 1):
            figures[f"stage{stage}_duty_change_pct"] = change
    except (spice.SimulationError, line.LineError, measure.MeasurementError, OSError) as error:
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
