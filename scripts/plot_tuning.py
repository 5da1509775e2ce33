#!/usr/bin/env python3
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "signoff" / "touqgen.sim.line" / "spec" / "line" / "typ" / "code_table.csv"


def read_table(path: Path) -> dict[int, dict[int, float]]:
    """{fine: {coarse: delay_ps}} from a code_table.csv of the line bench."""
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"coarse", "fine", "delay_ps"} <= set(rows[0]):
        raise SystemExit(f"{path} holds no coarse, fine, delay_ps rows")
    table: dict[int, dict[int, float]] = {}
    for row in rows:
        table.setdefault(int(row["fine"]), {})[int(row["coarse"])] = float(row["delay_ps"])
    return table


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("table", type=Path, nargs="?", default=TABLE, help="code_table.csv written by the line bench")
    parser.add_argument("--title", default="schematic, line bench, typical")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "tuning_curves.png")
    args = parser.parse_args()

    table = read_table(args.table)
    missing = [fine for fine in (0, 255) if fine not in table]
    if missing:
        raise SystemExit(f"{args.table} has no rows at fine code {missing[0]}")

    figure, axes = plt.subplots(figsize=(6, 4))
    for fine, style in ((0, "o-"), (255, "s-")):
        coarse = sorted(table[fine])
        axes.plot(coarse, [table[fine][code] for code in coarse], style, markersize=3, label=f"fine {fine}")
    for mhz, style in ((600, "--"), (450, "--"), (650, ":"), (415, ":")):
        period_ps, name = 1e6 / mhz, f"{mhz} MHz"
        axes.axhline(period_ps, color="grey", linewidth=0.8, linestyle=style)
        axes.annotate(name, (0, period_ps), textcoords="offset points", xytext=(2, 3), fontsize=8, color="grey")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("line delay, tap 0 to tap 4 (ps)")
    axes.set_title(args.title)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=110)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
