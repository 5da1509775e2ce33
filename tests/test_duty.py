import itertools

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from touqgen import duty
from touqgen.duty import DutyError

VDD = 1.2
PERIOD = 1 / 600e6
PS = 1e-12


def clock_edges(cycles, duty_share, start=0.2 * PERIOD, period=PERIOD):
    rising = start + period * np.arange(cycles)
    return rising, rising + duty_share * period


def trapezoid(time, rising, falling, ramp=40 * PS):
    """Clock that crosses VDD/2 exactly at the given edges."""
    points = [(time[0] - 1.0, 0.0)]
    for rise, fall in zip(rising, falling):
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    points.append((time[-1] + 1.0, 0.0))
    knots, levels = zip(*points)
    return np.interp(time, knots, levels)


# CODES

def test_duty_levels_split_the_signed_code():
    levels = duty.duty_levels(5)
    assert [levels[f"dcc_pu_{k}"] for k in range(7)] == [1, 0, 1, 0, 0, 0, 0]
    assert all(levels[f"dcc_pd_{k}"] == 0 for k in range(7))
    levels = duty.duty_levels(-96)
    assert [levels[f"dcc_pd_{k}"] for k in range(7)] == [0, 0, 0, 0, 0, 1, 1]
    assert all(levels[f"dcc_pu_{k}"] == 0 for k in range(7))


@pytest.mark.parametrize("code", [128, -128, 1.5])
def test_duty_levels_refuse_codes_outside_the_range(code):
    with pytest.raises(DutyError):
        duty.duty_levels(code)


# PHASE DUTY

def test_phase_duty_known_answer():
    rising, falling = clock_edges(12, 0.4731)
    assert duty.window_duty_pct(rising, falling, 0, 1) == pytest.approx(47.31, abs=1e-6)


def test_swapped_edges_give_the_complement():
    rising, falling = clock_edges(12, 0.4731)
    assert duty.window_duty_pct(falling, rising[1:], 0, 1) == pytest.approx(52.69, abs=1e-6)


def test_window_keeps_only_its_cycles():
    rising, falling = clock_edges(12, 0.45)
    falling[:6] = rising[:6] + 0.30 * PERIOD
    start = rising[6] - PERIOD / 10
    assert duty.window_duty_pct(rising, falling, start, 1) == pytest.approx(45.0, abs=1e-6)
    with pytest.raises(DutyError):
        duty.window_duty_pct(rising, falling, rising[-2], 1)


def test_phase_duties_and_extremes_both_orders():
    edges = {name: clock_edges(8, share) for name, share in zip(duty.PHASES, (0.495, 0.503, 0.489, 0.51))}
    found = duty.phase_duties(edges, 0, 1)
    assert duty.extremes(found) == (("clk_180", pytest.approx(48.9)), ("clk_270", pytest.approx(51.0)))
    reversed_order = dict(reversed(list(found.items())))
    assert duty.extremes(reversed_order) == duty.extremes(found)
    swapped = dict(found, clk_0=found["clk_270"], clk_270=found["clk_0"])
    assert duty.extremes(swapped) == (("clk_180", pytest.approx(48.9)), ("clk_0", pytest.approx(51.0)))


def test_missing_phase_and_garbled_duty_fail():
    edges = {name: clock_edges(8, 0.5) for name in duty.PHASES[:3]}
    with pytest.raises(DutyError):
        duty.phase_duties(edges, 0, 1)
    with pytest.raises(DutyError):
        duty.extremes({"clk_0": 50.0, "clk_90": float("nan")})
    with pytest.raises(DutyError):
        duty.extremes({})


def test_mean_level_of_a_clock_is_its_duty_share():
    rising, falling = clock_edges(10, 0.3)
    time = np.arange(0, 11 * PERIOD, 1.3 * PS)
    wave = trapezoid(time, rising, falling)
    level = duty.mean_level(time, wave, rising, rising[2], rising[8])
    assert level == pytest.approx(0.3 * VDD, rel=1e-4)
    with pytest.raises(DutyError):
        duty.mean_level(time, wave, rising, rising[2], rising[2] + PERIOD / 2)


# DECISIONS

def decision_waves(highs, ctl_period=4 * PERIOD, step=5 * PS):
    """clk_ctl, a chop register toggling on each rising edge, and duty_hi that shows each
    decision from shortly after the edge that took it."""
    count = len(highs) + 2
    time = np.arange(0, count * ctl_period, step)
    edges = ctl_period * (np.arange(count) + 0.5)
    clock = trapezoid(time, edges, edges + ctl_period / 2)
    chop_changes = edges + 0.2e-9
    chop = np.zeros_like(time)
    out = np.zeros_like(time)
    for k in range(count):
        chop[time >= chop_changes[k]] = VDD * ((k + 1) % 2)
    for k, high in enumerate(highs):
        out[time >= edges[k + 1] + 0.3e-9] = VDD * high
    return time, clock, chop, out


def test_decisions_carry_the_chop_used_before_their_edge():
    highs = [1, 0, 1, 1, 0, 0]
    time, clock, chop, out = decision_waves(highs)
    found = duty.read_decisions(time, clock, chop, out, VDD)
    assert list(found.high.astype(int)) == highs
    # the chop register is 1 after the first edge, so the decision at the second edge used chop 1
    assert list(found.chop) == [1, 0, 1, 0, 1, 0]


def test_decisions_between_levels_or_without_clock_fail():
    time, clock, chop, out = decision_waves([1, 0, 1, 1])
    with pytest.raises(DutyError):
        duty.read_decisions(time, clock, chop, np.full_like(out, VDD / 2), VDD)
    with pytest.raises(Exception):
        duty.read_decisions(time, np.zeros_like(clock), chop, out, VDD)


# FLIP-CODE SEARCH AND BRACKET

@pytest.mark.parametrize("flip", [-127, -100, -1, 0, 1, 37, 64, 127])
def test_search_ends_at_the_flip_code(flip):
    assert duty.flip_search(lambda code: code >= flip, 0, duty.SEARCH_STEPS) == flip


def test_search_applies_the_rounded_up_mean_of_both_flip_codes():
    result = duty.rtl_search(lambda code: code >= 30, lambda code: code >= 25)
    assert (result.first, result.second, result.code, result.fault) == (30, 25, 28, False)
    result = duty.rtl_search(lambda code: code >= -7, lambda code: code >= -2)
    assert (result.first, result.second, result.code) == (-7, -2, -4)


def test_search_flags_a_range_end():
    assert duty.rtl_search(lambda code: False, lambda code: False).fault
    assert duty.rtl_search(lambda code: True, lambda code: True).fault


def decisions_around(trial, first, second):
    return (trial - 1 >= first, trial - 1 >= second), (trial >= first, trial >= second)


def test_bracket_holds_at_the_searched_code():
    for first, second in itertools.product(range(-6, 7), repeat=2):
        code = duty.rtl_search(lambda c: c >= first, lambda c: c >= second).code
        assert duty.brackets(*decisions_around(code, first, second)), (first, second)


def test_bracket_fails_two_codes_away_when_the_flip_codes_are_neighbours():
    for first in range(-6, 7):
        for second in (first - 1, first, first + 1):
            code = duty.rtl_search(lambda c: c >= first, lambda c: c >= second).code
            for trial in (code - 3, code - 2, code + 2, code + 3):
                assert not duty.brackets(*decisions_around(trial, first, second)), (first, second, trial)


def test_bracket_is_exact_when_both_flip_codes_agree():
    for flip in range(-4, 5):
        for trial in range(-6, 7):
            assert duty.brackets(*decisions_around(trial, flip, flip)) == (trial == flip)


def test_bracket_refuses_mixed_or_reversed_decisions():
    assert not duty.brackets((None, False), (True, True))
    assert not duty.brackets((True, False), (False, True))
    assert duty.brackets((False, False), (True, True))
    assert duty.brackets((True, True), (True, True)) is False
    assert duty.brackets((False, False), (False, False)) is False
    assert duty.brackets((True, False), (True, False))
    assert duty.brackets((False, True), (False, True))



# WIDENED BRACKET

def settled_around(codes, first, second, unsettled=()):
    """Decisions of both chop states for flip codes first and second, None at the unsettled codes."""
    return {code: (None, None) if code in unsettled else (code >= first, code >= second) for code in codes}


def test_widened_bracket_known_answer():
    sides = settled_around(range(-33, -27), -30, -30, unsettled=(-31, -30))
    found = duty.widened_bracket(sides)
    assert (found.least, found.most, found.lower, found.upper) == (-31, -29, -31, -29)
    sides = settled_around(range(40, 47), 42, 45, unsettled=(43, 44))
    found = duty.widened_bracket(sides)
    assert (found.least, found.most, found.lower, found.upper) == (43, 44, 43, 44)


def test_widened_bracket_holds_the_searched_code():
    for first, second in itertools.product(range(-4, 5), repeat=2):
        code = duty.rtl_search(lambda c: c >= first, lambda c: c >= second).code
        for unsettled in itertools.combinations(range(-3, 4), 3):
            found = duty.widened_bracket(settled_around(range(-6, 8), first, second, unsettled))
            assert found.lower <= found.least <= code <= found.most <= found.upper, (first, second, unsettled)


def test_widened_bracket_is_the_same_in_both_orders():
    sides = {code: (code >= 3, None if code in (2, 4) else code >= 5) for code in range(0, 8)}
    swapped = {code: pair[::-1] for code, pair in reversed(list(sides.items()))}
    assert duty.widened_bracket(sides) == duty.widened_bracket(swapped) == duty.Bracket(4, 4, 4, 4)


def test_widened_bracket_needs_both_readings_of_both_chop_states():
    assert duty.widened_bracket({0: (False, False), 1: (None, True), 2: (None, True)}) is None
    assert duty.widened_bracket({0: (False, False), 1: (True, True)}) == duty.Bracket(1, 1, 1, 1)


@pytest.mark.parametrize("sides", [
    {},
    {0: (False,), 1: (True, True)},
    {0: ("0", False), 1: (True, True)},
    {0.5: (False, False), 1: (True, True)},
    {0: (True, False), 1: (False, True), 2: (True, True)},
])
def test_widened_bracket_refuses_garbled_decisions(sides):
    with pytest.raises(DutyError):
        duty.widened_bracket(sides)


def test_widened_extremes_take_the_worst_end_in_both_orders():
    ends = {-12: {"clk_0": 49.2, "clk_90": 49.6, "clk_180": 49.9, "clk_270": 49.4},
            -9: {"clk_0": 49.8, "clk_90": 50.3, "clk_180": 50.1, "clk_270": 50.0}}
    expected = (("clk_0", -12, 49.2), ("clk_90", -9, 50.3))
    assert duty.widened_extremes(ends) == expected
    assert duty.widened_extremes(dict(reversed(list(ends.items())))) == expected
    flipped = {-12: ends[-9], -9: ends[-12]}
    assert duty.widened_extremes(flipped) == (("clk_0", -9, 49.2), ("clk_90", -12, 50.3))


def test_widened_extremes_refuse_a_missing_end_or_duty():
    with pytest.raises(DutyError):
        duty.widened_extremes({3: {"clk_0": 50.0}})
    with pytest.raises(DutyError):
        duty.widened_extremes({3: {"clk_0": 50.0}, 4: {"clk_0": float("nan")}})
    with pytest.raises(DutyError):
        duty.widened_extremes({3: {"clk_0": 50.0}, 4: {}})


# SENSE PATH

def test_sense_path_interpolates_and_extends():
    path = duty.SensePath.fit([48, 24, 80], [0.49, 0.48, 0.505])
    assert path.share(36) == pytest.approx(0.485)
    assert path.share(12) == pytest.approx(0.475)
    assert path.share(96) == pytest.approx(0.5125)


@pytest.mark.parametrize("codes, shares", [([24, 48], [0.5, 0.49]), ([24, 24], [0.48, 0.49]),
                                           ([24], [0.48]), ([24, 48], [0.48, float("nan")])])
def test_garbled_sense_path_fails(codes, shares):
    with pytest.raises(DutyError):
        duty.SensePath.fit(codes, shares)


# SEARCH ON A RECEIVER TABLE

# Output share rising 0.1 % a code from 50 % at code 0, as a 50 % input reads.
RISING_TABLE = duty.SensePath.fit([-127, -64, 0, 64, 127], [0.5 + 0.001 * code for code in (-127, -64, 0, 64, 127)])


def test_table_duty_adds_the_input_offset():
    assert duty.table_duty(RISING_TABLE, 0.5, 45, 50) == pytest.approx(0.5)
    assert duty.table_duty(RISING_TABLE, 0.49, 45, 50) == pytest.approx(0.51)


def test_table_search_moves_against_the_input_duty_in_both_directions():
    short = duty.table_search(RISING_TABLE, 0.5, 45)
    long = duty.table_search(RISING_TABLE, 0.5, 55)
    assert (short.result.code, short.lowest, short.highest) == (51, 0, 64)
    assert (long.result.code, long.lowest, long.highest) == (-49, -65, 0)
    assert not short.result.fault and not long.result.fault


def test_table_search_flags_an_input_beyond_the_range():
    assert duty.table_search(RISING_TABLE, 0.5, 30).result.fault
    assert duty.table_search(RISING_TABLE, 0.5, 70).result.fault


@pytest.mark.parametrize("reference, duty_pct", [(float("nan"), 45), (0.5, float("inf"))])
def test_table_search_refuses_a_garbled_reference_or_duty(reference, duty_pct):
    with pytest.raises(DutyError):
        duty.table_search(RISING_TABLE, reference, duty_pct)


# AVERAGER PRESET

def ladder_run(rc, start, source, stop, points=4000):
    matrix = duty.ladder_matrix(len(start))

    def slope(t, v):
        drive = matrix @ v
        drive[0] += source(t)
        return drive / rc

    time = np.linspace(0, stop, points)
    solution = solve_ivp(slope, (0, stop), start, t_eval=time, rtol=1e-9, atol=1e-12, max_step=PERIOD / 40)
    return solution.t, solution.y


def square(t):
    return VDD * (((t / PERIOD) % 1.0) < 0.45)


def test_ladder_matches_a_direct_integration():
    time, nodes = ladder_run(7e-9, [0.6, 0.58, 0.57], smooth_square, 30 * PERIOD, points=6000)
    found = duty.Ladder(7e-9).response(time, smooth_square(time), [0.6, 0.58, 0.57])
    assert found[-1] == pytest.approx(nodes[:, -1], abs=1e-5)


def test_ladder_refuses_bad_inputs():
    with pytest.raises(DutyError):
        duty.Ladder(7e-9).response([0.0, 2e-9, 1e-9], [0.0, 1.2, 0.0], [0.6] * 3)
    with pytest.raises(DutyError):
        duty.Ladder(7e-9).settled_state(np.linspace(0, 1e-9, 10), np.zeros(10), 0.5e-9, PERIOD)
    with pytest.raises(DutyError):
        duty.fit_first_section(np.arange(10.0), np.zeros(10), np.zeros((1, 10)))


# DETECTOR RAMP

def ramp_record(up, down, offset=0.1, lag=0.2, span=(49.4, 50.6), cycles=400):
    """Decisions of a detector with a known balance, chop offset and lag on a duty ramp."""
    duties = duty.ramp_duties(cycles, span[0], span[1], 40, 160)
    centre = np.arange(cycles) * PERIOD
    times = centre[1::2]
    chops = np.arange(times.size) % 2
    seen = np.interp(times - lag / 100 * 4000 * PERIOD, centre, duties, left=duties[0])
    rising = np.concatenate(([False], np.diff(np.interp(times, centre, duties)) >= 0))
    threshold = np.where(chops == 0, 50 + offset, 50 - offset) + np.where(rising, up, down)
    return duty.Decisions(times, chops, seen > threshold), centre, duties


def test_ramp_thresholds_known_balance():
    record, centre, duties = ramp_record(0.07, 0.07)
    found = duty.ramp_thresholds(record, centre, duties)
    assert found.balance_pct == pytest.approx(50.07, abs=0.02)
    assert found.offset_pct == pytest.approx(0.1, abs=0.02)
    assert found.lag_pct > 0


def test_ramp_thresholds_sign_of_the_error():
    record, centre, duties = ramp_record(-0.15, -0.15)
    assert duty.ramp_thresholds(record, centre, duties).balance_pct == pytest.approx(49.85, abs=0.02)


def test_ramp_without_a_crossing_fails():
    record, centre, duties = ramp_record(0.9, 0.9)
    with pytest.raises(DutyError):
        duty.ramp_thresholds(record, centre, duties)


def test_cycle_duty_and_ramp_shape():
    duties = duty.ramp_duties(10, 49.0, 51.0, 2, 4)
    assert duties.tolist() == pytest.approx([49.0, 49.0, 49.0, 49.5, 50.0, 50.5, 51.0, 50.5, 50.0, 49.5])
    rising, falling = clock_edges(6, 0.47)
    middle, found = duty.cycle_duty(rising, falling)
    assert found == pytest.approx([47.0] * 5)
    assert middle[0] == pytest.approx(rising[0] + PERIOD / 2)
    with pytest.raises(DutyError):
        duty.ramp_duties(10, 51.0, 49.0, 2, 4)


def test_sampled_offset_of_a_sawtooth_known_answer():
    cycle = 4 * PERIOD
    time = np.arange(0, 10 * cycle, 2 * PS)
    edges = cycle * (np.arange(10) + 0.5)
    # falls by 2 mV at each edge and climbs back over the cycle, plus a slow drift
    phase = ((time - edges[0]) % cycle) / cycle
    wave = 2e-3 * (phase - 0.5) + 1e-3 * time / time[-1]
    found = duty.sampled_offset(time, wave, edges)
    assert found == pytest.approx(1e-3, abs=0.05e-3)
    assert duty.sampled_offset(time, -wave, edges) == pytest.approx(-1e-3, abs=0.05e-3)
    with pytest.raises(DutyError):
        duty.sampled_offset(time, wave, edges[:1])


def smooth_square(t, ramp=40 * PS):
    phase = (t / PERIOD) % 1.0 * PERIOD
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - 0.45 * PERIOD) / ramp, 0, 1)
    return VDD * (rise - fall)


def test_first_section_fit_finds_an_input_offset():
    time, nodes = ladder_run(7e-9, [0.6, 0.6, 0.6], lambda t: smooth_square(t) - 0.4e-3, 20 * PERIOD, points=40000)
    rc, offset = duty.fit_first_section(time, smooth_square(time), nodes)
    assert rc == pytest.approx(7e-9, rel=0.02)
    assert offset == pytest.approx(-0.4e-3, abs=0.05e-3)


# DECISIONS READ AFTER THEIR OWN EDGE

def test_decisions_read_after_their_edge_include_the_last_edge():
    highs = [1, 0, 1, 1, 0, 0]
    time, clock, chop, out = decision_waves(highs)
    kept = time <= 4 * PERIOD * 7.1  # ends 0.6 cycles after the last decision's edge
    time, clock, chop, out = time[kept], clock[kept], chop[kept], out[kept]
    late = duty.read_decisions(time, clock, chop, out, VDD)
    early = duty.read_decisions(time, clock, chop, out, VDD, lag=0.5)
    assert list(early.high.astype(int))[1:] == highs
    assert list(early.chop)[1:] == [1, 0, 1, 0, 1, 0]
    assert list(late.high.astype(int)) == highs[:-1]
    kept = time >= 4 * PERIOD * 1.0  # starts just before the second edge, so its chop is readable
    short = duty.read_decisions(time[kept], clock[kept], chop[kept], out[kept], VDD, lag=0.5)
    assert list(short.high.astype(int)) == highs and list(short.chop) == [1, 0, 1, 0, 1, 0]
    with pytest.raises(DutyError):
        duty.read_decisions(time, clock, chop, out, VDD, lag=1.0)


def test_decision_at_an_edge():
    record = duty.Decisions(np.array([1e-9, 2e-9, 3e-9]), np.array([0, 1, 0]), np.array([True, False, False]))
    assert duty.decision_at(record, 2.05e-9, 0.1e-9) == (1, False)
    assert duty.decision_at(record, 0.98e-9, 0.1e-9) == (0, True)
    with pytest.raises(DutyError):
        duty.decision_at(record, 2.5e-9, 0.1e-9)


@pytest.mark.parametrize("high, margin, leftover, expected", [
    (True, 1.0e-3, 0.2e-3, True),       # settling moves it down less than half the margin
    (True, 1.0e-3, 0.7e-3, None),       # settling could take most of the margin away
    (True, 1.0e-3, -3.0e-3, True),      # still rising, so it ends further above
    (False, -1.0e-3, -0.2e-3, False),
    (False, -1.0e-3, -0.7e-3, None),
    (False, -1.0e-3, 3.0e-3, False),
    (True, -0.2e-3, 0.0, None),         # decision against the averager's side of vmid
    (False, 0.2e-3, 0.0, None),
])
def test_settled_side(high, margin, leftover, expected):
    assert duty.settled_side(high, margin, leftover) is expected


def test_settled_side_refuses_garbled_numbers():
    with pytest.raises(DutyError):
        duty.settled_side(True, float("nan"), 0.0)


# SETTLED STATE AND TRANSITIONS

def test_settled_state_matches_a_long_run():
    ladder = duty.Ladder(7e-9)
    time = np.linspace(0, 400e-9, 100001)
    source = smooth_square(time)
    long_run = ladder.response(time, source, [0.54] * 3)
    start = 300e-9 + 0.3 * PERIOD
    found = ladder.settled_state(time, source, start, 4 * PERIOD)
    assert found == pytest.approx([np.interp(start, time, long_run[:, k]) for k in range(3)], abs=2e-5)
    with pytest.raises(DutyError):
        ladder.settled_state(time, source, 399e-9, 4 * PERIOD)

