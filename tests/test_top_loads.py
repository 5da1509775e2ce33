import re
from collections import Counter
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TAPS = [f"tap{k}" for k in range(5)]


def body(name):
    text = re.sub(r"\n\+", " ", (CIRCUITS / f"{name}.spice").read_text())
    ports, lines, inside = [], [], False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            lines.append(words)
    return ports, lines


def gate_area(words):
    """(device type, length) and width in um of a kit MOS line."""
    values = dict(word.split("=", 1) for word in words if "=" in word)
    width = float(values["w"].rstrip("u"))
    length = float(values["l"].rstrip("u"))
    return (words[5], length), width


def port_gates(cell, port):
    _, lines = body(cell)
    gates = Counter()
    for words in lines:
        if len(words) > 5 and words[5] in KIT_MOS and words[2] == port:
            key, width = gate_area(words)
            gates[key] += width
    return gates


def tap_loads():
    """Detector and dummy gate widths on each tap of the top level, by device type and length."""
    _, lines = body("touqgen")
    loads = {tap: Counter() for tap in TAPS}
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word]
        if len(words) > 5 and words[5] in KIT_MOS:
            if words[2] in loads:
                key, width = gate_area(words)
                loads[words[2]][key] += width
            continue
        cell = nodes[-1]
        if cell == "delay_line" or not (CIRCUITS / f"{cell}.spice").is_file():
            continue
        ports, _ = body(cell)
        for port, node in zip(ports, nodes[:-1]):
            if node in loads:
                loads[node].update(port_gates(cell, port))
    return loads


@pytest.mark.skipif(not (CIRCUITS / "touqgen.spice").is_file(), reason="no top level yet")
def test_every_tap_carries_the_same_gate_load():
    loads = tap_loads()
    groups = sorted(set().union(*loads.values()))
    assert groups, "no gate loads found on the taps"
    for group in groups:
        widths = {tap: round(loads[tap][group], 6) for tap in TAPS}
        assert len(set(widths.values())) == 1, f"{group}: {widths}"


def test_a_missing_dummy_is_caught(monkeypatch):
    real = body

    def without_dummy(name):
        ports, lines = real(name)
        if name == "touqgen":
            lines = [words for words in lines if words[0] != "xdn1"]
        return ports, lines

    monkeypatch.setitem(globals(), "body", without_dummy)
    with pytest.raises(AssertionError):
        test_every_tap_carries_the_same_gate_load()
