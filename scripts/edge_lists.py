#!/usr/bin/env python3
import argparse
import difflib
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("benches/bbpd.sp", "benches/rx_dcc.sp")

PARAMETER_LINE = re.compile(r"^\* edge_lists: (.*)$")
BEGIN_LINE = re.compile(r"^\* begin edge_lists (\w+)$")
END_LINE = re.compile(r"^\* end edge_lists (\w+)$")


class ParameterError(ValueError):
    pass


# PARAMETERS
def parse_parameters(text):
    parameters = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[a-z_]+", name) or not value:
            raise ParameterError(f"parameter {item!r} is not NAME=VALUE")
        if name in parameters:
            raise ParameterError(f"parameter {name} is given twice")
        parameters[name] = value
    return parameters


def number(parameters, name, kind=float):
    if name not in parameters:
        raise ParameterError(f"parameter {name} is missing")
    try:
        value = kind(parameters[name])
    except ValueError:
        what = "a whole number" if kind is int else "a number"
        raise ParameterError(f"parameter {name}={parameters[name]} is not {what}") from None
    if not math.isfinite(value) or value <= 0:
        raise ParameterError(f"parameter {name}={parameters[name]} must be positive")
    return value


def codes(parameters, name):
    """Code schedule as (code, hold in cycles) pairs, written code:cycles,code:cycles."""
    if name not in parameters:
        raise ParameterError(f"parameter {name} is missing")
    schedule = []
    for item in parameters[name].split(","):
        match = re.fullmatch(r"(\d+):(\d+)", item)
        if not match or int(match[2]) == 0:
            raise ParameterError(f"parameter {name} has {item!r}, not CODE:CYCLES")
        schedule.append((int(match[1]), int(match[2])))
    return schedule


def check_known(parameters, known):
    unknown = sorted(set(parameters) - set(known))
    if unknown:
        raise ParameterError(f"unknown parameter {', '.join(unknown)}")


def level(high):
    return "{vdd}" if high else "0"


# PWL TEXT
def pwl(name, node, points, per_line, time_format, first):
    times = [0.0] + [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ParameterError(f"the edges of {name} are not in time order")
    words = [first] + [f"{time_format % time}n {value}" for time, value in points]
    lines = [f"{name} {node} 0 PWL("]
    for start in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[start:start + per_line]))
    lines.append("+ )")
    return lines


def clock_points(rises, half_period, edge):
    points = []
    for rise in rises:
        fall = rise + half_period
        points += [(rise, level(0)), (rise + edge, level(1)), (fall, level(1)),
                   (fall + edge, level(0))]
    return points


def nested(head, function, terms):
    """function(function(a, b), c) ... with one term a line as ngspice continuations."""
    if len(terms) < 2:
        raise ParameterError(f"{function}() needs two or more codes one step apart")
    lines = [head + f"{function}(" * (len(terms) - 1) + terms[0] + ","]
    lines += [f"+ {term})," for term in terms[1:-1]]
    lines.append(f"+ {terms[-1]})")
    return lines


# PHASE DETECTOR CLOCKS
def skew_schedule(warmup, coarse_step, coarse_max, fine_step, fine_max):
    """fb skews in ps, one a cycle, outermost first and alternating in sign."""
    fine_count = round(fine_max / fine_step)
    coarse_count = round((coarse_max - fine_max) / coarse_step)
    schedule = [-warmup, warmup]
    for index in range(coarse_count):
        skew = coarse_max - index * coarse_step
        schedule += [-skew, skew]
    for index in range(fine_count):
        skew = fine_max - index * fine_step
        schedule += [-skew, skew]
    return schedule + [0.0]


def bbpd_clocks(parameters):
    check_known(parameters, ("fin_mhz", "start_ns", "edge_ps", "ret_ps", "warmup_ps",
                             "coarse_ps", "coarse_max_ps", "fine_ps", "fine_max_ps"))
    period = 1e3 / number(parameters, "fin_mhz")
    start = number(parameters, "start_ns")
    edge = number(parameters, "edge_ps") * 1e-3
    retime = number(parameters, "ret_ps") * 1e-3
    skews = skew_schedule(number(parameters, "warmup_ps"), number(parameters, "coarse_ps"),
                          number(parameters, "coarse_max_ps"), number(parameters, "fine_ps"),
                          number(parameters, "fine_max_ps"))

    # clk_ret is ref inverted and late by the retiming delay
    ref = [start + cycle * period for cycle in range(len(skews))]
    ret = [rise + period / 2 + retime for rise in ref]
    fb = [rise + skew * 1e-3 for rise, skew in zip(ref, skews)]

    lines = []
    for name, node, rises in (("Vref", "ref_src", ref), ("Vret", "ret_src", ret),
                              ("Vfb", "fb_src", fb)):
        points = clock_points(rises, period / 2, edge)
        lines += pwl(name, node, points, 8, "%.7f", "0 0")
    return lines


# RECEIVER DUTY CODES
def code_phases(parameters):
    """(pull-up code, pull-down code, hold) for every step, pull-up codes first."""
    steps = [(code, 0, hold) for code, hold in codes(parameters, "pu")]
    steps += [(0, code, hold) for code, hold in codes(parameters, "pd")]
    return steps


def bit_points(steps, side, bit, period, edge):
    points = []
    old = (steps[0][side] >> bit) & 1
    cycle = steps[0][2]
    for step in steps[1:]:
        new = (step[side] >> bit) & 1
        if new != old:
            change = cycle * period
            points += [(change - edge / 2, level(old)), (change + edge / 2, level(new))]
        old = new
        cycle += step[2]
    return points


def rx_dcc_codes(parameters):
    check_known(parameters, ("fin_mhz", "edge_ps", "bits", "pu", "pd"))
    period = 1e3 / number(parameters, "fin_mhz")
    edge = number(parameters, "edge_ps") * 1e-3
    bits = number(parameters, "bits", int)
    steps = code_phases(parameters)
    for code, _ in codes(parameters, "pu") + codes(parameters, "pd"):
        if code >= 1 << bits:
            raise ParameterError(f"code {code} needs more than {bits} bits")

    lines = []
    for side, prefix in ((0, "pu"), (1, "pd")):
        for bit in range(bits):
            points = bit_points(steps, side, bit, period, edge)
            first = f"0.0000n {level((steps[0][side] >> bit) & 1)}"
            lines += pwl(f"V{prefix}{bit}", f"dcc_{prefix}_{bit}", points, 6, "%.4f", first)
    return lines


def high_time_name(side, code):
    if code == 0:
        return "hi_0" if side == "pu" else "hi_0_pd"
    return f"hi_{side}{code}"


def neighbours(parameters):
    for side in ("pu", "pd"):
        names = [(code, high_time_name(side, code)) for code, _ in codes(parameters, side)]
        yield from ((side, *first, *second) for first, second in zip(names, names[1:]))


def rx_dcc_step(parameters):
    terms = [f"abs({next_name}-{name})" for _, code, name, next_code, next_name
             in neighbours(parameters) if next_code == code + 1]
    lines = nested(".meas tran step_ps param='", "max", terms)
    lines[-1] += "*1e12'"
    return lines


def rx_dcc_step_min(parameters):
    # pull-down codes shorten the high time
    terms = [f"({next_name}-{name})" if side == "pu" else f"({name}-{next_name})"
             for side, _, name, _, next_name in neighbours(parameters)]
    lines = nested(".meas tran step_min_ps param='", "min", terms)
    lines[-1] += "*1e12'"
    return lines


BLOCKS = {
    "bbpd_clocks": bbpd_clocks,
    "rx_dcc_codes": rx_dcc_codes,
    "rx_dcc_step": rx_dcc_step,
    "rx_dcc_step_min": rx_dcc_step_min,
}


# DECKS
def regenerate(text):
    """The deck's text with every marked block written afresh from the deck's parameters."""
    lines = text.split("\n")
    parameters = None
    for line in lines:
        match = PARAMETER_LINE.match(line)
        if match:
            if parameters is not None:
                raise ParameterError("more than one edge_lists parameter line")
            parameters = parse_parameters(match[1])
    if parameters is None:
        raise ParameterError("no edge_lists parameter line")

    output = []
    block = None
    for line_number, line in enumerate(lines, 1):
        begin = BEGIN_LINE.match(line)
        end = END_LINE.match(line)
        if block is None:
            output.append(line)
            if begin:
                block = begin[1]
                if block not in BLOCKS:
                    raise ParameterError(f"line {line_number}: unknown block {block}")
                output += BLOCKS[block](parameters)
            elif end:
                raise ParameterError(f"line {line_number}: end of block {end[1]} with no begin")
        elif end:
            if end[1] != block:
                raise ParameterError(f"line {line_number}: block {block} ends as {end[1]}")
            output.append(line)
            block = None
        elif begin:
            raise ParameterError(f"line {line_number}: block {begin[1]} begins inside {block}")
    if block is not None:
        raise ParameterError(f"block {block} has no end line")
    return "\n".join(output)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the PWL edge lists and measure chains of the marked blocks in a deck.")
    parser.add_argument("decks", nargs="*", type=Path,
                        help="decks to rewrite (default: " + ", ".join(DECKS) + ")")
    parser.add_argument("--check", action="store_true",
                        help="write nothing and exit 1 if a deck differs from what it would get")
    arguments = parser.parse_args(argv)

    decks = arguments.decks or [ROOT / deck for deck in DECKS]
    differ = False
    for deck in decks:
        text = deck.read_text()
        try:
            fresh = regenerate(text)
        except ParameterError as error:
            print(f"{deck}: {error}", file=sys.stderr)
            return 2
        if fresh == text:
            continue
        if arguments.check:
            differ = True
            sys.stdout.writelines(difflib.unified_diff(
                text.splitlines(keepends=True), fresh.splitlines(keepends=True),
                str(deck), f"{deck} (generated)"))
        else:
            deck.write_text(fresh)
            print(f"rewrote {deck}")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
