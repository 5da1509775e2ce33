#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = {
    "reset": (["tests/logic/reset_tb.sv"], "unknown_outputs"),
    "logic": (["tests/logic/logic_tb.sv", "tests/logic/analog_model.sv"], "failures"),
}


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="Run a controller testbench in Icarus Verilog.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("plusargs", nargs="*", help="plusargs for the simulation, e.g. +case=cold")
    parser.add_argument("--loop-delay", type=int, choices=(3, 4), default=3,
                        help="controller cycles from a code update to the first range reading under it; "
                             "4 puts the holding register between the controller and the line (logic bench)")
    args = parser.parse_intermixed_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    sources, figure = BENCHES[args.bench]
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        fail("no RTL in rtl/")

    # Build and run in the signoff run folder when there is one.
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        simulate(args, sources, figure, rtl, Path(folder))
    else:
        with tempfile.TemporaryDirectory(prefix=f"touqgen_{args.bench}_") as scratch:
            simulate(args, sources, figure, rtl, Path(scratch))


def simulate(args, sources, figure, rtl, folder):
    image = folder / f"{args.bench}.vvp"
    options = [f"-Plogic_tb.LOOP_DELAY={args.loop_delay}"] if args.bench == "logic" else []
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image)] + options + [str(ROOT / source) for source in sources] + rtl,
        capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog failed:\n{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)] + args.plusargs, capture_output=True, text=True)
    (folder / f"{args.bench}.log").write_text(run.stdout + run.stderr)
    tail = "\n".join((run.stdout + run.stderr).splitlines()[-40:])
    if run.returncode != 0:
        fail(f"vvp failed:\n{tail}")

    # The figure must come from the simulation itself.
    if re.search(rf"^{figure} = \d+$", run.stdout, re.MULTILINE) is None:
        fail(f"no {figure} in the simulation output:\n{tail}")

    for line in run.stdout.splitlines():
        if re.match(r"^\w+ = [-\d.]+$", line) or line.startswith("failed: "):
            print(line)


if __name__ == "__main__":
    main()
