import importlib.util
from pathlib import Path

import numpy as np
import pytest

from touqgen import update
from touqgen.measure import MeasurementError

PERIOD = 1 / 600e6
PS = 1e-12
UPDATES = [20.2 * PERIOD, 28.2 * PERIOD, 36.2 * PERIOD, 44.2 * PERIOD]


def node_edges(step, glitches=(), cycles=54, delay=0.4 * PERIOD):
    """Edges of a node whose delay alternates by `step` at each update, with extra moves added.

    glitches maps an edge index to a move on top of the settled position, as an update would
    cause in the edge it meets. The new state takes effect two edges after each update.
    """
    edges = delay + PERIOD * np.arange(cycles)
    state = np.zeros(cycles)
    for count, time in enumerate(UPDATES):
        first = np.searchsorted(edges, time) + 2
        state[first:] = (count + 1) % 2
    edges = edges + step * state
    for index, move in dict(glitches).items():
        edges[index] += move
    return edges


# KNOWN ANSWERS

def test_clean_update_has_no_hit_and_gives_its_step():
    result = update.update_hit(node_edges(0.8 * PS), PERIOD, UPDATES)
    assert result.hit / PS == pytest.approx(0.0, abs=1e-6)
    assert result.step / PS == pytest.approx(0.8, abs=1e-6)
    assert result.spread / PS == pytest.approx(0.0, abs=1e-6)


def test_overshoot_beyond_a_rising_step_is_the_hit():
    edges = node_edges(0.8 * PS, {23: 2.5 * PS})
    result = update.update_hit(edges, PERIOD, UPDATES)
    assert result.hit / PS == pytest.approx(2.5, abs=1e-6)


def test_undershoot_below_a_falling_step_is_the_hit():
    edges = node_edges(-1.0 * PS, {23: -1.5 * PS})
    result = update.update_hit(edges, PERIOD, UPDATES)
    assert result.step / PS == pytest.approx(-1.0, abs=1e-6)
    assert result.hit / PS == pytest.approx(1.5, abs=1e-6)


def test_move_against_the_step_counts_from_the_old_position():
    # A rising step of 0.8 ps with one edge pulled 3 ps early: 3 ps below the interval.
    edges = node_edges(0.8 * PS, {21: -3.0 * PS})
    result = update.update_hit(edges, PERIOD, UPDATES)
    assert result.hit / PS == pytest.approx(3.0, abs=1e-6)


def test_edge_partway_through_the_step_is_no_hit():
    edges = node_edges(4.0 * PS, {21: 2.0 * PS})
    assert update.update_hit(edges, PERIOD, UPDATES).hit / PS == pytest.approx(0.0, abs=1e-6)


def test_unsettled_node_reads_as_hit():
    # The last settled edge before the third update sits 1.7 ps off its state.
    index = np.searchsorted(node_edges(0.0), UPDATES[2]) - 1
    edges = node_edges(0.5 * PS, {index: 1.7 * PS})
    result = update.update_hit(edges, PERIOD, UPDATES)
    assert result.hit / PS == pytest.approx(1.7 - 0.5, abs=1e-6)
    assert result.spread / PS == pytest.approx(1.7 * 5 / 6, abs=1e-6)


def test_worst_hit_picks_the_largest_in_either_order():
    small = update.update_hit(node_edges(0.8 * PS, {23: 1.8 * PS}), PERIOD, UPDATES)
    large = update.update_hit(node_edges(0.8 * PS, {31: 3.8 * PS}), PERIOD, UPDATES)
    assert small.hit < large.hit
    assert update.worst_hit({"tap1": small, "clk_90": large})[0] == "clk_90"
    assert update.worst_hit({"clk_90": large, "tap1": small})[0] == "clk_90"


# BAD INPUT

def test_missing_edge_fails():
    edges = np.delete(node_edges(0.8 * PS), 17)
    with pytest.raises(MeasurementError, match="missing or extra"):
        update.update_hit(edges, PERIOD, UPDATES)


def test_unordered_edges_fail():
    edges = node_edges(0.8 * PS)
    edges[[10, 11]] = edges[[11, 10]]
    with pytest.raises(MeasurementError):
        update.update_hit(edges, PERIOD, UPDATES)


def test_record_that_ends_before_settling_fails():
    edges = node_edges(0.8 * PS)
    edges = edges[edges < UPDATES[-1] + 0.5 * PERIOD]
    with pytest.raises(MeasurementError, match="end of the record"):
        update.update_hit(edges, PERIOD, UPDATES, settled=2)


def test_no_updates_fails():
    with pytest.raises(MeasurementError):
        update.update_hit(node_edges(0.8 * PS), PERIOD, [])


def test_nan_edge_fails():
    edges = node_edges(0.8 * PS)
    edges[5] = np.nan
    with pytest.raises(MeasurementError):
        update.update_hit(edges, PERIOD, UPDATES)


def test_garbled_update_list_fails():
    with pytest.raises(MeasurementError):
        update.update_hit(node_edges(0.8 * PS), PERIOD, [UPDATES[1], UPDATES[0]])
    with pytest.raises(MeasurementError):
        update.update_hit(node_edges(0.8 * PS), PERIOD, [UPDATES[0], np.nan])


def test_phase_error_hit_in_either_direction():
    # tap 4 less tap 0 per cycle: a 1 ps step with a 4 ps kick against it after the second update
    times = PERIOD * np.arange(54)
    errors = np.where((times > UPDATES[0]) & (times < UPDATES[1]), 1.0, 0.0) * PS
    errors[np.searchsorted(times, UPDATES[1]) + 1] = -4.0 * PS
    result = update.step_hit(times, errors, UPDATES[:2])
    assert result.step / PS == pytest.approx(1.0, abs=1e-6)
    assert result.hit / PS == pytest.approx(4.0, abs=1e-6)
    assert result.at == pytest.approx(times[np.searchsorted(times, UPDATES[1]) + 1])


def test_no_hits_to_compare_fails():
    with pytest.raises(MeasurementError):
        update.worst_hit({})


# CASE CHOICE OF THE BENCH

BENCH = Path(__file__).resolve().parent.parent / "benches" / "update.py"
spec = importlib.util.spec_from_file_location("update_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def straight_line(coarse, fine):
    """A line of 1000 ps at (0, 0), 40 ps a coarse code and 0.5 ps a fine code."""
    return (1000 + 40 * coarse + 0.5 * fine) * PS


def test_cases_near_lock():
    found = bench.cases(straight_line, 1500 * PS)
    # 1500 ps is coarse 10 at fine 200, 11 at 120 or 12 at 40; 120 lies nearest mid-range
    assert found["step"] == ((11, 120), (11, 121))
    # (11, 127) is 1503.5 ps, (10, 127) 1463.5 ps
    assert found["middle"] == ((11, 127), (11, 128))
    # coarse 10 is the shortest whose top code (1527.5 ps) reaches the period, and a coarse
    # step is 80 fine steps
    assert found["carry"] == ((10, 255), (11, 175))


def test_cases_outside_the_line_fail():
    with pytest.raises(bench.BenchError):
        bench.cases(straight_line, 200 * PS)


def test_bus_wave_alternates_with_real_edges():
    times = [1e-9, 2e-9, 3e-9]
    wave = bench.bus_pwl([0, 1, 0, 1], times, 1.2).split()
    pairs = [(float(wave[k]), float(wave[k + 1])) for k in range(0, len(wave), 2)]
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1] == (1e-9, 0.0) and pairs[2] == pytest.approx((1e-9 + bench.BUS_EDGE, 1.2))
    assert pairs[-1] == pytest.approx((3e-9 + bench.BUS_EDGE, 1.2))
    steady = bench.bus_pwl([1, 1, 1, 1], times, 1.2).split()
    assert [float(value) for value in steady[1::2]] == [1.2, 1.2]
