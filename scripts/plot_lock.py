#!/usr/bin/env python3
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "touqgen.sim.loop" / "spec" / "loop" / "typ_fin_mhz_600.0"


def columns(path: Path) -> dict[str, list[float]]:
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, nargs="?", default=RUN,
                        help="run folder of the loop bench, holding lock_codes.csv, lock_error.csv and step_response.csv")
    parser.add_argument("--title", default="transistor loop, typical, 600 MHz")
    parser.add_argument("--run", default="schematic", help="what the settling run simulated, for the legend")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "lock_transient_typ.png")
    args = parser.parse_args()

    codes = columns(args.folder / "lock_codes.csv")
    errors = columns(args.folder / "lock_error.csv")
    step = columns(args.folder / "step_response.csv")
    micro = [t * 1e6 for t in codes["time_s"]]

    figure, axes = plt.subplots(5, 1, figsize=(7, 9.5))
    for axis in axes[1:4]:
        axis.sharex(axes[0])
    axes[0].step(micro, codes["coarse"], where="post")
    axes[0].set_ylabel("coarse code")
    axes[1].step(micro, codes["fine"], where="post")
    axes[1].set_ylabel("fine code")
    axes[2].plot([t * 1e6 for t in errors["time_s"]], errors["error_ps"], ".", markersize=2)
    axes[2].axhline(0, color="gray", linewidth=0.8)
    axes[2].set_ylabel("tap4 - tap0 (ps)")
    axes[3].step(micro, codes["locked"], where="post")
    axes[3].set_ylabel("locked")
    axes[3].set_ylim(-0.1, 1.1)
    axes[3].set_xlabel("time (us)")
    axes[4].plot(step["cycle"], step["run_ps"], "o-", markersize=3, label=f"{args.run}, cycle mean")
    axes[4].plot(step["cycle"], step["model_ps"], "s--", markersize=3, label="model (RTL and fitted cycle model)")
    axes[4].axhline(0, color="gray", linewidth=0.8)
    axes[4].set_ylabel("phase error (ps)")
    axes[4].set_xlabel("controller cycles from the preset")
    axes[4].legend(loc="upper right", fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(args.title)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=100)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
