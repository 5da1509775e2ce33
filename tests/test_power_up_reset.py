import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Reset values of the settings registers (doc/registers.md), by address.
RESET_VALUES = {0x2: 64, 0x3: 0, 0x4: 128, 0x5: 80, 0x6: 0, 0x9: 200, 0xA: 32, 0xB: 31}


@pytest.fixture(scope="module")
def registers(tmp_path_factory):
    # Verilator as in the co-simulation, because Icarus takes the reset's first value, from x, as an edge.
    if shutil.which("verilator") is None:
        pytest.fail("verilator not found")
    folder = tmp_path_factory.mktemp("power_up")
    sources = [ROOT / "tests" / "logic" / "reset_tb.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "+define+POWER_UP",
                            "--top-module", "reset_tb", "--Mdir", str(folder / "obj"), "-o", "power_up"]
                           + [str(path) for path in sources],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr[-2000:]
    run = subprocess.run([str(folder / "obj" / "power_up")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    return read_registers(run.stdout)


def read_registers(text: str) -> dict[int, int]:
    found = {int(address): int(value) for address, value in re.findall(r"^register (\d+) = (\d+)$", text, re.MULTILINE)}
    if sorted(found) != list(range(16)):
        raise ValueError(f"the register dump holds addresses {sorted(found)}, not 0 to 15")
    return found


def test_settings_take_their_reset_values_from_power_up(registers):
    assert {address: registers[address] for address in RESET_VALUES} == RESET_VALUES


def test_cold_sequence_starts_after_release(registers):
    # status: state 1 (coarse search) in bits 7:4; live line: coarse 16 at fine 128
    assert (registers[0x1] >> 4) & 0xF == 1
    assert registers[0x7] == (16 << 8) | 128


def test_dump_reader_refuses_a_short_dump():
    text = "\n".join(f"register {address} = 0" for address in range(15))
    with pytest.raises(ValueError):
        read_registers(text)
