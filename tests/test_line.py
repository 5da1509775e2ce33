from types import SimpleNamespace

import numpy as np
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


@pytest.mark.parametrize("search", ["find_codes", "nearby_codes"])
@pytest.mark.parametrize("target_ps", [900.0, 4000.0, -5.0])
def test_code_search_refuses_a_target_out_of_range(tmp_path, monkeypatch, search, target_ps):
    simulated_line(tmp_path, monkeypatch)
    with pytest.raises(line.LineError):
        getattr(line, search)(target_ps, fake_corner(tmp_path))


@pytest.mark.parametrize("target_ps", [1405.0, 1667.0, 2633.0, 3100.0])
def test_nearby_codes_choose_as_the_whole_grid_does(tmp_path, monkeypatch, target_ps):
    simulated_line(tmp_path, monkeypatch)
    whole = line.find_codes(target_ps, fake_corner(tmp_path))
    coarse, fine, step = line.nearby_codes(target_ps, fake_corner(tmp_path))
    assert (coarse, fine) == whole
    assert step == pytest.approx(FINE, rel=1e-9)


def swept_points(tmp_path, monkeypatch, scale=1.0):
    points = []

    def sweep(wanted, corner, name="line_sweep"):
        points.extend(wanted)
        return {point: scale * straight(point.coarse, point.fine) for point in wanted}

    monkeypatch.setattr(line, "sweep", sweep)
    return points


def test_nearby_codes_sweep_both_fine_ends_of_one_coarse_code_a_run(tmp_path, monkeypatch):
    points = swept_points(tmp_path, monkeypatch)
    line.nearby_codes(1667.0, fake_corner(tmp_path))
    coarse = [point.coarse for point in points]
    assert [point.fine for point in points] == [0, 255] * (len(points) // 2)
    assert coarse[0::2] == coarse[1::2] and coarse[-1] == 7


@pytest.mark.parametrize("scale, target_ps, coarse, runs", [(1.0, 3100.0, 25, 3), (3.0, 3500.0, 1, 2)])
def test_nearby_codes_move_either_way(tmp_path, monkeypatch, scale, target_ps, coarse, runs):
    # The slow guess starts at coarse 9 for 3100 ps, below the straight line's 25, and at
    # coarse 12 for 3500 ps, above the 1 that a line three times as slow needs.
    points = swept_points(tmp_path, monkeypatch, scale)
    found = line.nearby_codes(target_ps, fake_corner(tmp_path))
    assert found[0] == coarse
    assert scale * straight(*found[:2]) * 1e12 == pytest.approx(target_ps, abs=scale / 2)
    assert 64 <= found[1] <= 192
    assert found[2] == pytest.approx(scale * FINE, rel=1e-9)
    assert len(points) == 2 * runs


def test_nearby_codes_stop_after_their_tries(tmp_path, monkeypatch):
    points = swept_points(tmp_path, monkeypatch)
    line.nearby_codes(3100.0, fake_corner(tmp_path), tries=2)
    assert len(points) == 4


@pytest.mark.parametrize("target_ps", [1405.0, 1667.0, 3100.0])
def test_refined_codes_hit_the_target_with_one_more_run(tmp_path, monkeypatch, target_ps):
    calls = simulated_line(tmp_path, monkeypatch)
    coarse, fine, step = line.nearby_codes(target_ps, fake_corner(tmp_path), refine=True)
    assert calls[-1] == "line_near_refine" and calls.count("line_near_refine") == 1
    assert abs(straight(coarse, fine) * 1e12 - target_ps) <= 0.5
    assert (coarse, fine) == line.find_codes(target_ps, fake_corner(tmp_path))
    assert step == pytest.approx(FINE, rel=1e-9)


def test_refine_finds_the_fine_code_that_the_ends_miss(tmp_path, monkeypatch):
    # inside the fine range the line is twice as steep as its ends say
    def sweep(points, corner, name="line_sweep"):
        bent = {}
        for point in points:
            delay = straight(point.coarse, point.fine)
            if point.fine not in (0, 255):
                delay += (point.fine - 128) * FINE
            bent[point] = delay
        return bent

    monkeypatch.setattr(line, "sweep", sweep)
    target_ps = 1000 + 7 * 80 + 60.0
    rough = line.nearby_codes(target_ps, fake_corner(tmp_path))
    coarse, fine, step = line.nearby_codes(target_ps, fake_corner(tmp_path), refine=True)
    assert rough[:2] == (6, 140)
    assert (coarse, fine) == (6, 134)
    assert step == pytest.approx(2 * FINE, rel=1e-9)


def test_refine_fails_on_a_fine_code_that_lowers_the_delay(tmp_path, monkeypatch):
    def sweep(points, corner, name="line_sweep"):
        return {p: straight(p.coarse, p.fine if p.fine in (0, 255) else 255 - p.fine) for p in points}

    monkeypatch.setattr(line, "sweep", sweep)
    with pytest.raises(line.LineError):
        line.nearby_codes(1667.0, fake_corner(tmp_path), refine=True)


def test_own_point_needs_the_named_supply_and_temperature():
    assert line.at_own_point(SimpleNamespace(name="slow", vdd=1.14, temp=125.0))
    assert not line.at_own_point(SimpleNamespace(name="slow", vdd=1.2, temp=125.0))
    assert not line.at_own_point(SimpleNamespace(name="slow", vdd=1.14, temp=25.0))
    assert not line.at_own_point(SimpleNamespace(name="nokit", vdd=1.2, temp=25.0))


# LOCK-LIKE CODE

def test_lock_point_takes_fine_near_mid_range():
    # straight line: 1667 ps lies in coarse codes 6 and 7; code 7 puts fine nearer mid-range
    point = line.lock_point(full_table(), 1667e-12)
    assert point == line.Point(7, 107)


def test_lock_point_outside_the_range_gives_the_end_code():
    assert line.lock_point(full_table(), 900e-12) == line.Point(0, 0)
    assert line.lock_point(full_table(), 5000e-12) == line.Point(31, 255)


def test_lock_point_fails_on_a_short_table():
    table = full_table()
    del table[line.Point(20, 0)]
    with pytest.raises(line.LineError):
        line.lock_point(table, 1667e-12)


# DUTY DISTORTION

PERIOD = 1 / 600e6


def square(time, delay, duty, vdd=1.2, edge=40e-12):
    """A clock of PERIOD with linear edges, rising at delay, high for duty of the period."""
    phase = np.mod(time - delay, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return vdd * (rise - fall)


def tap_table(duties):
    time = np.arange(0, 12 * PERIOD, 1e-12)
    table = {"time": time}
    for k, duty in enumerate(duties):
        table[f"v(tap{k})"] = square(time, 0.2e-9 + k * PERIOD / 4, duty)
    return table


def test_tap_duties_read_the_high_share():
    duties = line.tap_duties(tap_table([0.50, 0.45, 0.52, 0.40, 0.50]), 1.2)
    assert duties == pytest.approx([50, 45, 52, 40, 50], abs=0.01)


def test_stage_distortion_of_known_duties():
    changes, worst = line.stage_distortion([50.0, 50.1, 49.9, 50.0, 50.05])
    assert changes == pytest.approx([0.1, -0.2, 0.1, 0.05])
    assert worst == pytest.approx(0.2)


@pytest.mark.parametrize("duties, worst", [
    ([50.0, 50.4, 50.5, 50.6, 50.7], 0.4),
    ([50.0, 50.1, 50.2, 50.3, 49.7], 0.6),
])
def test_stage_distortion_takes_the_worst_stage_first_or_last(duties, worst):
    assert line.stage_distortion(duties)[1] == pytest.approx(worst)


def test_stage_distortion_needs_every_tap():
    with pytest.raises(line.LineError):
        line.stage_distortion([50.0, 50.1, 50.2, 50.3])


def test_a_stopped_tap_fails_the_duty():
    table = tap_table([0.5] * 5)
    table["v(tap3)"] = np.zeros_like(table["time"])
    with pytest.raises((line.LineError, line.measure.MeasurementError)):
        line.tap_duties(table, 1.2)


def write_waves(path, table, columns):
    names = ["time", *columns]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


def test_duty_distortion_reads_the_run(tmp_path, monkeypatch):
    def run_deck(text, folder, name):
        write_waves(folder / "duty_waves", tap_table([0.50, 0.503, 0.503, 0.499, 0.501]), [f"v(tap{k})" for k in range(5)])
        return folder / f"{name}.log"

    monkeypatch.setattr(line.spice, "run_deck", run_deck)
    changes, worst = line.duty_distortion(fake_corner(tmp_path), line.Point(7, 107))
    assert worst == pytest.approx(0.4, abs=0.01)
    assert changes[0] == pytest.approx(0.3, abs=0.01)


def test_duty_distortion_fails_on_a_missing_tap(tmp_path, monkeypatch):
    def run_deck(text, folder, name):
        write_waves(folder / "duty_waves", tap_table([0.5] * 5), [f"v(tap{k})" for k in range(4)])
        return folder / f"{name}.log"

    monkeypatch.setattr(line.spice, "run_deck", run_deck)
    with pytest.raises(line.measure.MeasurementError):
        line.duty_distortion(fake_corner(tmp_path), line.Point(7, 107))


def test_duty_deck_runs_the_code_at_600_mhz(tmp_path):
    deck = line.duty_deck(fake_corner(tmp_path), line.Point(16, 128))
    assert "pulse(1.2 0 0.5n 30p 30p 0.803333n 1.66667n)" in deck
    assert "vfine_7 fine_7 0 pwl(0 0 0.2n 1.2)" in deck
    assert "vfine_6 fine_6 0 pwl(0 0 0.2n 0)" in deck
    assert "wrdata duty_waves v(tap0) v(tap1) v(tap2) v(tap3) v(tap4)" in deck


def test_a_corner_moved_off_its_supply_takes_the_slow_guess():
    fast = SimpleNamespace(name="fast", vdd=1.26, temp=-40)
    hot = SimpleNamespace(name="fast", vdd=1.14, temp=125)
    point = line.Point(31, 255)
    assert line.stage_guess_ns(point, fast) == pytest.approx(line.DELAY_GUESS_NS["fast"][1])
    assert line.stage_guess_ns(point, hot) == pytest.approx(line.DELAY_GUESS_NS["slow"][1])


# TAP LOADS

def test_loaded_line_names_every_element_once():
    names = [text.split()[0].lower() for text in line.loaded_line(prefix="p_").splitlines() if not text.startswith("*")]
    assert len(names) == len(set(names)) > 40
    nodes = {word for text in line.loaded_line(prefix="p_").splitlines() for word in text.split()[1:]}
    assert not {f"tap{k}" for k in range(5)} & nodes
    assert {f"p_tap{k}" for k in range(5)} <= nodes


def test_spice_numbers_and_a_garbled_one():
    assert line.spice_number("2.04p") == pytest.approx(2.04e-12)
    assert line.spice_number("0.3u") == pytest.approx(0.3e-6)
    assert line.spice_number("1.7e-13") == pytest.approx(1.7e-13)
    assert line.spice_number("6") == 6
    with pytest.raises(line.LineError):
        line.spice_number("two")
