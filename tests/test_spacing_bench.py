import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "spacing.py"
spec = importlib.util.spec_from_file_location("spacing_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.fixture
def sweeps(monkeypatch):
    calls = []

    def nearby_codes(target_ps, corner, name="line_near", refine=False):
        calls.append(target_ps)
        return 9, 120, 1.1e-12

    monkeypatch.setattr(bench.line, "nearby_codes", nearby_codes)
    return calls


# START OF THE SEARCH
@pytest.mark.parametrize("name, vdd, temp", [("typ", 1.2, 25.0), ("slow", 1.14, 125.0), ("fast", 1.26, -40.0)])
def test_a_corner_at_its_own_point_starts_from_its_nominal_codes(sweeps, monkeypatch, name, vdd, temp):
    monkeypatch.setattr(bench, "FIN_MHZ", 600.0)
    coarse, fine, step = bench.start_codes(SimpleNamespace(name=name, vdd=vdd, temp=temp))
    assert (coarse, fine) == bench.NOMINAL_CODES[name]
    assert step == bench.NOMINAL_STEP[name]
    assert not sweeps


@pytest.mark.parametrize("fin_mhz, vdd", [(450.0, 1.2), (600.0, 1.1)])
def test_another_frequency_or_supply_sweeps_for_its_codes(sweeps, monkeypatch, fin_mhz, vdd):
    monkeypatch.setattr(bench, "FIN_MHZ", fin_mhz)
    monkeypatch.setattr(bench, "PERIOD", 1e-6 / fin_mhz)
    coarse, fine, step = bench.start_codes(SimpleNamespace(name="typ", vdd=vdd, temp=25.0))
    assert sweeps == [pytest.approx(1e6 / fin_mhz)]
    # the running line is shorter than the sweep's isolated edge, so the search starts 10 codes up
    assert (coarse, fine, step) == (9, 130, 1.1e-12)


def test_nominal_codes_lie_in_the_banks():
    for coarse, fine in bench.NOMINAL_CODES.values():
        bench.line.Point(coarse, fine)
    assert set(bench.NOMINAL_CODES) == set(bench.NOMINAL_STEP) == set(bench.spice.CORNERS)
