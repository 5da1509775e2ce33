import numpy as np
import pytest

from touqgen import cosim
from touqgen.spice import SimulationError

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! clk $end
$var wire 1 " fine_0 $end
$var wire 1 # fine_1 $end
$enddefinitions $end
$dumpvars
0!
0"
1#
$end
#1000000
1!
#1500000
1"
0#
#2000000
0!
#3000000
1!
"""


def write(tmp_path, text):
    path = tmp_path / "run.vcd"
    path.write_text(text)
    return path


def test_preset_pins_follow_the_bit_order():
    pins = cosim.preset_pins(12, 140, duty=-3)
    assert [pins[f"preset_coarse_{k}"] for k in range(5)] == [cosim.LOW] * 2 + [cosim.HIGH] * 2 + [cosim.LOW]
    fine = [pins[f"preset_fine_{k}"] == cosim.HIGH for k in range(8)]
    assert sum(2 ** k for k, bit in enumerate(fine) if bit) == 140
    duty = [pins[f"preset_duty_{k}"] == cosim.HIGH for k in range(6)]
    assert sum(2 ** k for k, bit in enumerate(duty) if bit) == 61  # -3 in six bits
    assert pins["cold"] == cosim.LOW


def test_preset_out_of_range_is_refused():
    with pytest.raises(ValueError):
        cosim.preset_pins(32, 0)
    with pytest.raises(ValueError):
        cosim.preset_pins(0, 0, duty=32)


def test_instance_lists_the_most_significant_bit_first(tmp_path):
    library = tmp_path / "fake.so"
    library.write_text("")
    inputs = {pin: f"n_{pin}" for pin in cosim.INPUTS}
    text = cosim.controller_lines(inputs, {"coarse_0": "c0", "preset_done": "done"}, library=library)
    first = text.splitlines()[0]
    nodes = first[first.index("[") + 1:first.index("]")].split()
    assert nodes[0] == "n_preset_duty_5" and nodes[-1] == "n_clk_ctl"
    outputs = text.splitlines()[1]
    nodes = outputs[outputs.index("[") + 1:outputs.index("]")].split()
    assert len(nodes) == 32 and nodes[0] == "done" and nodes[-1] == "c0"


def test_instance_needs_every_input(tmp_path):
    library = tmp_path / "fake.so"
    library.write_text("")
    inputs = {pin: pin for pin in cosim.INPUTS if pin != "lost"}
    with pytest.raises(ValueError):
        cosim.controller_lines(inputs, {}, library=library)


def test_vcd_levels_codes_and_edges(tmp_path):
    wires = cosim.read_vcd(write(tmp_path, VCD))
    assert list(cosim.edges(wires["clk"])) == pytest.approx([1e-9, 3e-9])
    assert list(cosim.edges(wires["clk"], rising=False)) == pytest.approx([2e-9])
    times = np.array([0.5e-9, 1.2e-9, 1.6e-9])
    assert list(cosim.code_at(wires, "fine", 2, times)) == [2, 2, 1]


def test_vcd_garbled_or_missing_raises(tmp_path):
    with pytest.raises(SimulationError):
        cosim.read_vcd(tmp_path / "none.vcd")
    with pytest.raises(SimulationError):
        cosim.read_vcd(write(tmp_path, VCD.replace("1\"\n0#", "1\"\n0?")))
    with pytest.raises(SimulationError):
        cosim.read_vcd(write(tmp_path, VCD.replace("$timescale 1 fs $end\n", "")))


def test_wrapper_parameters_are_read_from_the_source(tmp_path):
    source = tmp_path / "wrapper.v"
    source.write_text("module w #(\n  parameter [7:0] PRESET_N = 8'd80,  // note\n"
                      "  parameter [9:0] LOCK_WINDOW = 10'd40,\n  parameter HOLD = 12\n) ();\nendmodule\n")
    assert cosim.wrapper_parameter("PRESET_N", source) == 80
    assert cosim.wrapper_parameter("LOCK_WINDOW", source) == 40
    assert cosim.wrapper_parameter("HOLD", source) == 12
    with pytest.raises(SimulationError):
        cosim.wrapper_parameter("HOLD_CYCLES", source)


def test_wrapper_in_the_tree_sets_the_bench_registers():
    assert 8 <= cosim.wrapper_parameter("LOCK_WINDOW") <= 64
    assert cosim.wrapper_parameter("HOLD_CYCLES") >= 8
