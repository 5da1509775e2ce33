from types import SimpleNamespace

import pytest

from touqgen import line

BOTTOM, COARSE, FINE = 1000e-12, 80e-12, 1e-12


def straight(coarse, fine, bump=None):
    delay = BOTTOM + coarse * COARSE + fine * FINE
    if bump and coarse == bump[0]:
        delay += bump[1]
    return delay


def full_table(bump=None):
    return {line.Point(c, f): straight(c, f, bump) for c in range(32) for f in (0, 255)}


# CODES

def test_bits_are_lsb_first_coarse_then_fine():
    assert line.bits(line.Point(5, 3)) == [1, 0, 1, 0, 0] + [1, 1, 0, 0, 0, 0, 0, 0]
    assert line.bits(line.Point(16, 128)) == [0, 0, 0, 0, 1] + [0] * 7 + [1]


def test_code_outside_the_banks_is_refused():
    with pytest.raises(line.LineError):
        line.Point(32, 0)
    with pytest.raises(line.LineError):
        line.Point(0, -1)


# FIGURES

def test_figures_of_a_straight_line():
    figures = line.line_figures(full_table())
    assert figures["fmax_mhz"] == pytest.approx(1000.0)
    assert figures["fmin_mhz"] == pytest.approx(1e6 / (1000 + 31 * 80 + 255))
    assert figures["overlap_ps"] == pytest.approx(255 - 80)
    assert figures["fine_step_ps"] == pytest.approx(1.0)
    assert figures["coarse_step_ps"] == pytest.approx(80.0)
    assert figures["fine_range_steps"] == pytest.approx(255 / 80)
    assert figures["top_delay_t600"] == pytest.approx((1000 + 31 * 80 + 255) * 600e-6)


@pytest.mark.parametrize("code", [3, 27])
def test_overlap_takes_the_worst_gap_early_or_late(code):
    # a 200 ps jump into one coarse code leaves a gap below it, wherever it sits
    table = full_table()
    for fine in (0, 255):
        for coarse in range(code, 32):
            table[line.Point(coarse, fine)] += 200e-12
    assert line.line_figures(table)["overlap_ps"] == pytest.approx(255 - 80 - 200)


def test_missing_point_fails():
    table = full_table()
    del table[line.Point(12, 255)]
    with pytest.raises(line.LineError):
        line.line_figures(table)


def test_falling_coarse_step_fails():
    with pytest.raises(line.LineError):
        line.line_figures(full_table(bump=(9, -100e-12)))


# SWEEP

def fake_corner(tmp_path, name="typ"):
    return SimpleNamespace(name=name, vdd=1.2, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


def test_deck_runs_one_transient_a_point_in_one_process(tmp_path):
    points = [line.Point(0, 0), line.Point(31, 255), line.Point(16, 128)]
    deck = line.sweep_deck(fake_corner(tmp_path), points)
    assert deck.count("\ntran ") == 3
    assert deck.count(".control") == 1
    assert "alter @vcoarse_4[pwl] = [ 0 0 0.2n 1.2 ]" in deck
    assert "LINE_POINT 16 128" in deck


def fake_run(text_for_points):
    def run_deck(text, folder, name):
        points = [line.Point(int(c), int(f)) for c, f in line.re.findall(r"LINE_POINT (\d+) (\d+)", text)]
        log = folder / f"{name}.log"
        log.write_text(text_for_points(points))
        return log
    return run_deck


def test_sweep_reads_every_point(tmp_path, monkeypatch):
    monkeypatch.setattr(line.spice, "run_deck", fake_run(
        lambda points: "".join(f"LINE_POINT {p.coarse} {p.fine} {straight(p.coarse, p.fine):.6e}\n" for p in points)))
    found = line.sweep([(2, 0), (2, 255)], fake_corner(tmp_path))
    assert found[line.Point(2, 255)] - found[line.Point(2, 0)] == pytest.approx(255e-12)


def test_sweep_fails_on_a_missing_or_garbled_point(tmp_path, monkeypatch):
    monkeypatch.setattr(line.spice, "run_deck", fake_run(
        lambda points: f"LINE_POINT {points[0].coarse} {points[0].fine} 1.0e-9\nLINE_POINT {points[1].coarse} {points[1].fine} $&delay1\n"))
    with pytest.raises(line.LineError):
        line.sweep([(0, 0), (1, 0)], fake_corner(tmp_path))


def test_sweep_fails_on_an_implausible_delay(tmp_path, monkeypatch):
    monkeypatch.setattr(line.spice, "run_deck", fake_run(
        lambda points: "".join(f"LINE_POINT {p.coarse} {p.fine} -2.0e-10\n" for p in points)))
    with pytest.raises(line.LineError):
        line.sweep([(0, 0)], fake_corner(tmp_path))


# PRESET SEARCH

def simulated_line(tmp_path, monkeypatch):
    calls = []

    def sweep(points, corner, name="line_sweep"):
        calls.append(name)
        return {point: straight(point.coarse, point.fine) for point in points}

    monkeypatch.setattr(line, "sweep", sweep)
    return calls


@pytest.mark.parametrize("target_ps", [1405.0, 2633.0, 3100.0])
def test_find_codes_hits_the_target_with_fine_near_mid_range(tmp_path, monkeypatch, target_ps):
    calls = simulated_line(tmp_path, monkeypatch)
    coarse, fine = line.find_codes(target_ps, fake_corner(tmp_path))
    assert abs(straight(coarse, fine) * 1e12 - target_ps) <= 0.5
    assert 64 <= fine <= 192
    assert len(calls) == 2


def test_find_codes_refuses_a_target_out_of_range(tmp_path, monkeypatch):
    simulated_line(tmp_path, monkeypatch)
    with pytest.raises(line.LineError):
        line.find_codes(900.0, fake_corner(tmp_path))
    with pytest.raises(line.LineError):
        line.find_codes(4000.0, fake_corner(tmp_path))
