#!/usr/bin/env python3
import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen.jitter import phase_noise_dbc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "touqgen.sim.jitter" / "spec" / "jitter"
OUTPUT = ROOT / "doc" / "plots" / "phase_noise_by_source.png"
SOURCES = ["receiver", "line", "buffer"]
COLOURS = {"receiver": "tab:blue", "receiver_bias": "tab:purple", "line": "tab:orange", "buffer": "tab:green"}
LABELS = {"receiver_bias": "receiver's starving bias"}
CORNER_NAMES = {"typ": "typical", "slow": "slow", "fast": "fast"}


def read_run(folder: Path):
    """Frequencies, {(source, part): PSD in s^2/Hz} and the run's settings from a jitter bench folder.

    The receiver's bias share is drawn where the run gives it.
    """
    table, settings = folder / "phase_noise.csv", folder / "jitter_run.json"
    if not table.is_file() or not settings.is_file():
        raise SystemExit(f"{folder} holds no phase_noise.csv and jitter_run.json from the jitter bench")
    with table.open() as stream:
        rows = list(csv.DictReader(stream))
    columns = [f"{source}_{part}_s2_per_hz" for source in SOURCES for part in ("white", "flicker")]
    if not rows or not {"freq_hz", *columns} <= set(rows[0]):
        raise SystemExit(f"{table} lacks the columns freq_hz and {', '.join(columns)}")
    sources = SOURCES + (["receiver_bias"] if "receiver_bias_white_s2_per_hz" in rows[0] else [])
    freq = [float(row["freq_hz"]) for row in rows]
    psd = {(source, part): [float(row[f"{source}_{part}_s2_per_hz"]) for row in rows]
           for source in sources for part in ("white", "flicker")}
    return freq, psd, json.loads(settings.read_text())


def find_run(folder: Path, fin_mhz: float) -> Path:
    """The run folder of the wanted input rate, either folder itself or one below it."""
    candidates = [folder] + sorted(path.parent for path in folder.glob("*/jitter_run.json"))
    for candidate in candidates:
        settings = candidate / "jitter_run.json"
        if settings.is_file() and abs(json.loads(settings.read_text())["fin_mhz"] - fin_mhz) < 0.5:
            return candidate
    raise SystemExit(f"no jitter run at {fin_mhz:g} MHz in or below {folder}")


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, nargs="?", default=RUN, help="folder of a jitter bench run, or one above several")
    parser.add_argument("--fin-mhz", type=float, default=600)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()

    folder = find_run(args.run, args.fin_mhz)
    freq, psd, settings = read_run(folder)
    fin = settings["fin_mhz"] * 1e6

    figure, axes = plt.subplots(figsize=(7, 5.5))
    for source in COLOURS:
        if (source, "white") not in psd:
            continue
        for part, style in (("white", "-"), ("flicker", "--")):
            values = [max(value, 1e-60) for value in psd[(source, part)]]
            axes.semilogx(freq, phase_noise_dbc(fin, values), style, color=COLOURS[source],
                          label=f"{LABELS.get(source, source)}, {'white' if part == 'white' else 'flicker and low frequency'}")
    corner = CORNER_NAMES.get(settings["corner"], settings["corner"])
    duty = (f", {settings['duty_in_pct']:g} % input (duty code {settings['duty_code']})"
            if "duty_in_pct" in settings else "")
    axes.set_title(f"Added phase noise by source, {settings['edge']} edges of clk_270\n"
                   f"estimate from device noise, {settings['view']}, {corner} corner, {settings['fin_mhz']:g} MHz{duty}",
                   fontsize=10)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=120)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
