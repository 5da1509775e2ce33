import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "edge_lists.py"

sys.path.insert(0, str(SCRIPT.parent))

import edge_lists  # noqa: E402


def emptied(text):
    """The deck with every generated block cut down to its marker lines."""
    return re.sub(r"(\* begin edge_lists \w+\n).*?(\* end edge_lists)", r"\1\2", text,
                  flags=re.DOTALL)


@pytest.mark.parametrize("deck", edge_lists.DECKS)
def test_committed_deck_is_what_the_generator_writes(deck):
    text = (ROOT / deck).read_text()
    assert emptied(text) != text
    assert edge_lists.regenerate(emptied(text)) == text


def test_check_passes_on_the_committed_decks():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_check_reports_an_edited_list(tmp_path):
    deck = tmp_path / "bbpd.sp"
    text = (ROOT / "benches/bbpd.sp").read_text()
    deck.write_text(text.replace("2.0400000n {vdd}", "2.0500000n {vdd}", 1))
    result = subprocess.run([sys.executable, str(SCRIPT), "--check", str(deck)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "-+ 0 0 2.0000000n 0 2.0500000n" in result.stdout


@pytest.mark.parametrize("deck, old, new, message", [
    ("bbpd", "fin_mhz=600", "fin_mhz=6oo", "fin_mhz=6oo is not a number"),
    ("bbpd", "edge_ps=40", "edge_ps", "'edge_ps' is not NAME=VALUE"),
    ("bbpd", "ret_ps=13 ", "", "ret_ps is missing"),
    ("bbpd", "fine_ps=0.05", "fine_ps=0.05 fine_ps=0.1", "fine_ps is given twice"),
    ("bbpd", "start_ns=2", "start_ns=2 stop_ns=9", "unknown parameter stop_ns"),
    ("bbpd", "warmup_ps=20", "warmup_ps=nan", "warmup_ps=nan must be positive"),
    ("bbpd", "fine_ps=0.05", "fine_ps=0", "fine_ps=0 must be positive"),
    ("bbpd", "edge_ps=40", "edge_ps=900", "the edges of Vref are not in time order"),
    ("rx_dcc", "pu=0:28,1:12", "pu=0:28,1:1x2", "'1:1x2', not CODE:CYCLES"),
    ("rx_dcc", "pd=0:32,1:12", "pd=0:32,1:0", "'1:0', not CODE:CYCLES"),
    ("rx_dcc", "127:12 pd", "128:12 pd", "code 128 needs more than 7 bits"),
    ("rx_dcc", "bits=7", "bits=7.5", "bits=7.5 is not a whole number"),
    ("rx_dcc", "* end edge_lists rx_dcc_codes\n", "", "block rx_dcc_step begins inside rx_dcc_codes"),
])
def test_garbled_parameter_fails_cleanly(tmp_path, deck, old, new, message):
    path = tmp_path / f"{deck}.sp"
    garbled = (ROOT / f"benches/{deck}.sp").read_text().replace(old, new, 1)
    path.write_text(garbled)
    with pytest.raises(edge_lists.ParameterError, match=re.escape(message)):
        edge_lists.regenerate(garbled)

    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True,
                            text=True)
    assert result.returncode == 2
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert path.read_text() == garbled
