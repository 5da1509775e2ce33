"""Running ngspice on the kit from the project's command benches and scripts."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from touqgen import measure

ROOT = Path(__file__).resolve().parent.parent

# CORNERS
# Hand runs outside signoff use the same corners as the locked limits.
CORNERS = {
    "typ": dict(process="tt", vdd=1.2, temp=25, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

ERROR_PATTERNS = re.compile(
    r"(^\s*error|fatal|aborted|timestep too small|singular matrix|"
    r"could not find|unknown subckt|no such vector|simulation\(s\) aborted|"
    r"cannot open|not available or has zero length)",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path | None
    folder: Path


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return kit


def stdcell_library() -> Path:
    """The kit's standard cell netlist. signoff adds the cells that a listed cell uses to its own netlist."""
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def header_text(name: str) -> str:
    """Model header for a hand run, as signoff writes it for its own runs."""
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}")
    corner = CORNERS[name]
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[corner["process"]]
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib {dio}",
        f".include {stdcell_library()}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def corner_from_env(default: str = "typ", folder: str | Path | None = None,
                    cells: list[str] | None = None) -> Corner:
    """The corner of a signoff run, or for a hand run a named corner with its own header.

    A hand run writes its header and a netlist of the named cells into `folder`.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        return Corner(
            name=os.environ.get("SIGNOFF_CORNER", default),
            process=os.environ.get("SIGNOFF_PROCESS", ""),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(header),
            netlist=Path(netlist) if netlist else None,
            folder=Path(os.environ.get("SIGNOFF_DIR", ".")).resolve(),
        )

    name = os.environ.get("TOUQGEN_CORNER", default)
    out = Path(folder or ROOT / "build" / "hand" / name).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header_path = out / "header.spice"
    header_path.write_text(header_text(name))
    netlist_path = None
    if cells:
        netlist_path = out / "cells.spice"
        netlist_path.write_text(
            "".join((ROOT / "circuits" / f"{cell}.spice").read_text() + "\n" for cell in cells)
        )
    corner = CORNERS[name]
    return Corner(name, corner["process"], corner["vdd"], corner["temp"],
                  header_path, netlist_path, out)


def spiceinit_text() -> str:
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / model}" for model in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def run_deck(text: str, folder: str | Path, name: str, extra_init: str = "") -> Path:
    """Write NAME.sp and the kit's .spiceinit into folder, run ngspice in batch mode there.

    Returns the log's path. Any ngspice error, or a non-zero exit, raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text() + extra_init)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=env,
        )
    body = log.read_text(errors="replace")
    found = ERROR_PATTERNS.search(body)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck} ({reason}); see {log}")
    return log


def read_wrdata(path: str | Path, required=()) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    return measure.read_wrdata(path, required)


def figures_from_log(path: str | Path) -> dict[str, float]:
    """Lines `name = number` of an ngspice log (meas results and echo lines)."""
    figures = {}
    pattern = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\b")
    for line in Path(path).read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return figures
