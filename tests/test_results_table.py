import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import results_table  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_follows_the_bound_in_both_orders():
    upper = {"name": "power", "max": 15}
    lower = {"name": "range", "min": 600}
    both = {"name": "duty", "min": 48.5, "max": 51.5}
    for values in ([14.1, 12.0], [12.0, 14.1]):
        assert results_table.worst(upper, values) == 14.1
        assert results_table.worst(lower, values) == 12.0
    for values in ([49.0, 51.2], [51.2, 49.0]):
        assert results_table.worst(both, values) == 51.2


def test_table_takes_the_worst_point_of_each_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "duty_high,typ duty_in_pct=45 fin_mhz=600,50.4,%,schematic\n"
                           "duty_high,typ duty_in_pct=55 fin_mhz=450,50.9,%,schematic\n"
                           "duty_high,slow duty_in_pct=45 fin_mhz=600,50.2,%,schematic\n")
    rows = [{"name": "duty_high", "figure": "duty.phase_max_pct", "max": 51.5, "unit": "%"}]
    text = results_table.table(rows, results_table.read_values(path))
    line = text.splitlines()[-1]
    assert "| 50.9 | 50.2 | no figure |" in line
    assert "at most 51.5 %" in line


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\npower,typ,lots,mW,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(path)


def test_missing_columns_and_file_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path, "name,value\npower,14\n"))
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "absent.csv")


def test_mismatch_rows_come_from_the_run_table(tmp_path):
    table_md = tmp_path / "table.md"
    table_md.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                        "|---|---|---|---|---|---|---|---|\n"
                        "| spacing under mismatch | at most 2 | 1.8415 | deg | typ, 3sigma of 30 samples | -0.1 | 1.8415 | met |\n"
                        "| detector under mismatch | at most 0.3 |  | % |  |  |  | not measured |\n")
    sampled = results_table.read_sampled(table_md)
    assert sampled == {"spacing under mismatch": ("typ", 1.8415)}
    rows = [{"name": "spacing_mismatch", "figure": "spacing.error_deg", "max": 2.0, "samples": 30,
             "statistic": "3sigma", "about": "spacing under mismatch"}]
    line = results_table.table(rows, {}, sampled).splitlines()[-1]
    assert "| 1.841 |  |  |" in line


def test_garbled_mismatch_figure_fails(tmp_path):
    table_md = tmp_path / "table.md"
    table_md.write_text("| spacing under mismatch | at most 2 | lots | deg | typ, 3sigma of 30 samples | a | b | met |\n")
    with pytest.raises(results_table.TableError):
        results_table.read_sampled(table_md)


def test_sampled_rows_at_every_corner_come_from_the_values(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           'spacing_mismatch,"typ, 3sigma of 30 samples",-0.29,deg,schematic\n'
                           'spacing_mismatch,"typ, 3sigma of 30 samples",1.47,deg,schematic\n'
                           'spacing_mismatch,"slow, 3sigma of 30 samples",1.84,deg,schematic\n'
                           'spacing_mismatch,"slow, 3sigma of 30 samples",-0.38,deg,schematic\n')
    rows = [{"name": "spacing_mismatch", "figure": "spacing.error_deg", "max": 2.0, "unit": "deg",
             "samples": 30, "statistic": "3sigma", "corners": ["typ", "slow", "fast"]}]
    line = results_table.table(rows, results_table.read_values(path)).splitlines()[-1]
    assert "| 1.47 | 1.84 | no figure |" in line
