import importlib.util
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from touqgen import duty

BENCH = Path(__file__).resolve().parent.parent / "benches" / "jitter.py"
spec = importlib.util.spec_from_file_location("jitter_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# Receiver table whose output share rises 0.1 % a code, with a 50 % input.
TABLE = duty.SensePath.fit([-127, -64, 0, 64, 127], [0.5 + 0.001 * code for code in (-127, -64, 0, 64, 127)])


def test_code_corrects_a_short_input_upward_and_a_long_one_downward():
    # 45 % input needs +5 % of the period, 50 codes; the search ends at the first code over 50 %
    assert bench.corrected_code(TABLE, 0.5, 45) == (51, (0, 64))
    # the second chop state's search starts 16 codes below the first flip code
    assert bench.corrected_code(TABLE, 0.5, 55) == (-49, (-65, 0))


def test_code_follows_the_table_reference():
    # a table run whose own input read 49 % leaves 1 % less to correct
    assert bench.corrected_code(TABLE, 0.49, 45)[0] == 41


def test_search_beyond_the_first_table_span_is_seen():
    # 40 % input needs 100 codes, so the search visits codes past 64
    code, (low, high) = bench.corrected_code(TABLE, 0.5, 40)
    assert code == 101 and high > bench.TABLE_SPAN and low == 0


def test_code_beyond_the_range_is_refused():
    with pytest.raises(bench.BenchError):
        bench.corrected_code(TABLE, 0.5, 30)


def test_clock_source_has_the_input_duty():
    corner = SimpleNamespace(vdd=1.14)
    period = 1 / 450e6
    for duty_pct in (45, 55):
        text = bench.clock_source(corner, period, 0.5e-9, duty_pct)
        low, high, delay, rise, fall, width, repeat = map(float, re.search(r"pulse\((.*)\)", text)[1].split())
        # high time between 50 % crossings is the width plus one edge
        assert (width + (rise + fall) / 2) / repeat == pytest.approx(duty_pct / 100, abs=1e-6)
        assert repeat == pytest.approx(period)
        assert high == pytest.approx(1.14)


# OPERATING POINT GUESSES

DECK = """title
vcoarse_0 coarse_0 0 0
vf0 clk_in 0 dc 0.000000 ac 1
hs1 current1 0 vf1 1
"""
CASES = Path(__file__).resolve().parent / "cases"


def test_preset_keeps_free_nodes_only():
    found = bench.read_preset(CASES / "jitter_preset.txt", DECK)
    assert found == {"average_dummy1": pytest.approx(0.267987), "xrx.za": pytest.approx(0.4312),
                     "xrx.zb": pytest.approx(0.4288), "xline.xstage0.xcode.bank_fine_0": pytest.approx(1.14)}


def test_preset_refuses_a_missing_or_foreign_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_preset(tmp_path / "none.txt", DECK)
    foreign = tmp_path / "foreign.txt"
    foreign.write_text("average_dummy1 = 0.27\n")
    with pytest.raises(bench.BenchError):
        bench.read_preset(foreign, DECK)
