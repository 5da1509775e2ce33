import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import line, measure, model_bench, rtl_loop, spice  # noqa: E402
from touqgen.model import ModelError  # noqa: E402


def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    try:
        corner = spice.corner_from_env(cells=model_bench.CELLS)
        parameters, drifted, receivers, figures = model_bench.fit_blocks(corner)
        fitted = child_seconds()
        loop = rtl_loop.RtlLoop(corner.folder / "rtl_loop")
        figures.update(model_bench.lock_times(loop, parameters, drifted, corner.temp, receivers))
        figures.update(model_bench.fast_starts(loop, parameters))
    except (spice.SimulationError, ModelError, line.LineError, measure.MeasurementError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu time: ngspice {fitted:.0f} s, Icarus {child_seconds() - fitted:.0f} s, fits and harness "
          f"{own.ru_utime + own.ru_stime:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
