import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import line, measure, model_bench, spice  # noqa: E402
from touqgen.model import ModelError  # noqa: E402


def main():
    try:
        figures = model_bench.run()
    except (spice.SimulationError, ModelError, line.LineError, measure.MeasurementError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time: ngspice {used.ru_utime + used.ru_stime:.0f} s, model and fits "
          f"{own.ru_utime + own.ru_stime:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
