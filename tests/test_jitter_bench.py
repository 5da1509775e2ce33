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
    assert bench.corrected_code(TABLE, 0.5, 45) == 51
    assert bench.corrected_code(TABLE, 0.5, 55) == -49


def test_code_follows_the_table_reference():
    # a table run whose own input read 49 % leaves 1 % less to correct
    assert bench.corrected_code(TABLE, 0.49, 45) == 41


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
