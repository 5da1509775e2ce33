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


# LINE BENCH AGAINST THE TOP LEVEL

def bench_body():
    from touqgen import line
    lines = []
    for text in line.loaded_line().splitlines():
        words = text.split(";")[0].split()
        if words and not words[0].startswith("*"):
            lines.append([{"0": "vss"}.get(word, word) for word in words])
    return lines


def capacitance(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def tap_wires(lines):
    """Capacitance on each tap from plain capacitors and the wire loads of cells hung on it."""
    wires = {tap: 0.0 for tap in TAPS}
    for words in lines:
        if words[0][0].lower() == "c":
            for node in words[1:3]:
                if node in wires:
                    wires[node] += capacitance(words[3])
        elif words[0][0].lower() == "x" and not (len(words) > 5 and words[5] in KIT_MOS):
            nodes = [word for word in words[1:] if "=" not in word]
            cell = nodes[-1]
            if cell == "delay_line" or not (CIRCUITS / f"{cell}.spice").is_file():
                continue
            ports, cell_lines = body(cell)
            for port, node in zip(ports, nodes[:-1]):
                if node in wires:
                    wires[node] += sum(capacitance(w[3]) for w in cell_lines if w[0][0].lower() == "c" and port in w[1:3])
    return wires


def inner_loads(cell, position):
    """The leaf cells that a cell hangs on its port at position, for a cell that only connects leaves."""
    ports, lines = body(cell) if (CIRCUITS / f"{cell}.spice").is_file() else ([], [])
    children = [[word for word in words[1:] if "=" not in word] for words in lines if words[0][0].lower() == "x"]
    if not any((CIRCUITS / f"{nodes[-1]}.spice").is_file() for nodes in children):
        return [cell]
    port, found = ports[position], []
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word]
        if port in nodes[:-1]:
            found += inner_loads(nodes[-1], nodes.index(port))
    return found


BUFFERS = ("out_buffer", "sense_buffer")


def hung_on(lines, net, top_ports, source):
    """Loads on net apart from source; a buffer driven from net is followed to its own loads."""
    from touqgen import line
    loads = []
    for other in lines:
        nodes = [word for word in other[1:] if "=" not in word]
        if other is source or net not in nodes:
            continue
        if other[0][0].lower() == "c":
            loads.append(other[3])
        elif nodes[-1] in BUFFERS and nodes[0] == net:
            loads.append((nodes[-1], buffer_outputs(lines, other, top_ports)))
        else:
            loads += inner_loads(nodes[-1], nodes.index(net))
    if net in top_ports:
        loads.append(line.SERIALIZER_LOAD)
    return tuple(sorted(loads, key=repr))


def buffer_outputs(lines, words, top_ports):
    nodes = [word for word in words[1:] if "=" not in word]
    return tuple(hung_on(lines, net, top_ports, words) for net in nodes[1:-1] if net not in ("vdd", "vss"))


def buffer_loads(lines, top_ports=()):
    """What hangs behind each buffer on a tap: (buffer cell, loads on each of its outputs), followed
    through buffers that those outputs drive."""
    found = {tap: [] for tap in TAPS}
    for words in lines:
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() != "x" or nodes[-1] not in BUFFERS or nodes[0] not in found:
            continue
        found[nodes[0]].append((nodes[-1], buffer_outputs(lines, words, top_ports)))
    return {tap: sorted(items, key=repr) for tap, items in found.items()}


def tap_loads_of(lines):
    real = body

    def replaced(name):
        return (real(name)[0], lines) if name == "touqgen" else real(name)

    globals()["body"] = replaced
    try:
        return tap_loads()
    finally:
        globals()["body"] = real


def test_line_bench_loads_its_taps_as_the_top_level():
    top_ports, top = body("touqgen")
    bench = bench_body()
    top_gates, bench_gates = tap_loads(), tap_loads_of(bench)
    for tap in TAPS:
        assert dict(bench_gates[tap]) == pytest.approx(dict(top_gates[tap])), tap
    assert tap_wires(bench) == pytest.approx(tap_wires(top))
    assert buffer_loads(bench) == buffer_loads(top, top_ports)
    assert all(buffer_loads(top, top_ports)[tap] for tap in TAPS)


def test_a_line_bench_load_that_differs_is_caught(monkeypatch):
    from touqgen import line
    real = line.top_level_loads
    monkeypatch.setattr(line, "top_level_loads", lambda *args, **kwargs: [
        text.replace("w=12u", "w=11u") if text.startswith("xdin2") else text for text in real(*args, **kwargs)])
    with pytest.raises(AssertionError):
        test_line_bench_loads_its_taps_as_the_top_level()


def test_a_missing_serializer_load_is_caught(monkeypatch):
    from touqgen import line
    real = line.top_level_loads
    monkeypatch.setattr(line, "top_level_loads", lambda *args, **kwargs: [
        text for text in real(*args, **kwargs) if "serializer_clk_90" not in text])
    with pytest.raises(AssertionError):
        test_line_bench_loads_its_taps_as_the_top_level()



def test_a_missing_sense_load_is_caught(monkeypatch):
    from touqgen import line
    real = line.top_level_loads
    monkeypatch.setattr(line, "top_level_loads", lambda *args, **kwargs: [
        text for text in real(*args, **kwargs) if not text.startswith("xaverage2 ")])
    with pytest.raises(AssertionError):
        test_line_bench_loads_its_taps_as_the_top_level()

# MID-NODE DUMMY

def mid_dummy():
    """Gate widths of the stage's gate-only devices on mid, and its capacitors there."""
    _, lines = body("delay_stage")
    gates, wires = Counter(), {}
    for words in lines:
        if len(words) > 5 and words[5] in KIT_MOS and words[2] == "mid" and words[1] == words[3] == words[4]:
            key, width = gate_area(words)
            gates[key] += width
        elif words[0][0].lower() == "c":
            wires[words[1]] = wires.get(words[1], 0.0) + capacitance(words[3])
    return gates, wires


def test_mid_node_dummy_copies_the_tap_load():
    gates, wires = mid_dummy()
    for tap, load in tap_loads().items():
        assert dict(gates) == pytest.approx(dict(load)), tap
    extra = tap_wires(body("touqgen")[1])
    for tap in TAPS:
        assert wires["mid"] - wires["out"] == pytest.approx(extra[tap]), tap


def test_a_mid_dummy_that_misses_a_cell_is_caught(monkeypatch):
    real = body

    def without(name):
        ports, lines = real(name)
        if name == "delay_stage":
            lines = [words for words in lines if words[0] != "xdsp"]
        return ports, lines

    monkeypatch.setitem(globals(), "body", without)
    with pytest.raises(AssertionError):
        test_mid_node_dummy_copies_the_tap_load()
