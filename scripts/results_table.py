#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow", "fast")

# What made each bench's figures
RUNS = {
    "line": "line bench, schematic",
    "spacing": "spacing bench, schematic",
    "duty": "duty bench, schematic at both ends of the bracket that the detector's settled decisions show (see below)",
    "detector": "detector bench, schematic",
    "jitter": "jitter bench, estimate from device noise, schematic",
    "model": "RTL controller around the model fitted at the corner",
    "loop": "loop bench, behavioural settling run and ten transistor reference cycles with a phase step (see below)",
    "rx_start": "receiver start-up bench, schematic",
    "update": "update bench, schematic",
    "power": "power bench, schematic and a controller estimate",
    "logic": "logic bench, Icarus",
    "reset": "reset test, Icarus",
    "flow": "OpenROAD flow",
    "div4": "div4 bench, schematic",
    "delay_stage": "stage bench, schematic",
    "monitor": "monitor bench, schematic",
}


class TableError(RuntimeError):
    pass


def spec_rows(config):
    """Rows of a configuration and the files it includes, in order."""
    rows = []
    with open(config, "rb") as stream:
        data = tomllib.load(stream)
    include = data.get("include")
    if include:
        rows += spec_rows(ROOT / include)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """{row: {corner: [values]}} from a sign-off run's values.csv."""
    values = defaultdict(lambda: defaultdict(list))
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} lacks the columns row, where and value")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: value {line['value']!r} of row {line['row']} is not a number") from None
                corner = line["where"].split()[0].rstrip(",") if line["where"] else ""
                values[line["row"]][corner].append(value)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    return values


def read_sampled(path):
    """{row description: worst} of the mismatch rows, which the run's spec/table.md gives at typ only."""
    sampled = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and "samples" in cells[4] and cells[2]:
            try:
                sampled[cells[0]] = (cells[4].split()[0].rstrip(","), float(cells[2]))
            except ValueError:
                raise TableError(f"{path}: worst {cells[2]!r} of {cells[0]!r} is not a number") from None
    return sampled


def worst(row, values):
    """The value nearest its bound, or beyond it, of a row's values at one corner."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return max(values)


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def table(rows, values, sampled=None):
    sampled = sampled or {}
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Run |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        cells = []
        for corner in CORNERS:
            if corner in found:
                cells.append(f"{worst(row, found[corner]):.4g}")
            elif "samples" in row and row.get("about") in sampled and sampled[row["about"]][0] == corner:
                cells.append(f"{sampled[row['about']][1]:.4g}")
            elif "samples" in row and "corners" not in row and corner != "typ":
                cells.append("")
            elif corner in found:
                cells.append(f"{worst(row, found[corner]):.4g}")
            elif "corners" in row and corner not in row["corners"]:
                cells.append("")
            else:
                cells.append("no figure")
        bench = row["figure"].split(".")[0]
        run = RUNS.get(bench, f"{bench} bench")
        if row.get("stretch"):
            name += " (stretch)"
        if "samples" in row:
            run += f", {row['samples']} mismatch samples, {row.get('statistic', 'every sample')}"
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {run} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of a sign-off run, worst value a corner.")
    parser.add_argument("values", help="spec/values.csv of the sign-off run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "touqgen.toml"))
    args = parser.parse_args(argv)
    try:
        sampled = read_sampled(Path(args.values).with_name("table.md"))
        print(table(spec_rows(args.config), read_values(args.values), sampled))
    except TableError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
