import re
from pathlib import Path

import numpy as np

from touqgen.spice import ROOT, SimulationError

LIBRARY = ROOT / "build" / "cosim" / "touqgen_cosim.so"
WRAPPER = ROOT / "cosim" / "touqgen_cosim.v"

# VECTOR BITS
# Index k is bit k of the wrapper's in_vec and out_vec.
INPUTS = (
    ["clk_ctl", "rst_n", "up"]
    + [f"rise_{k}" for k in range(3)]
    + [f"fall_{k}" for k in range(3)]
    + ["active", "duty_hi", "lost", "cold"]
    + [f"preset_coarse_{k}" for k in range(5)]
    + [f"preset_fine_{k}" for k in range(8)]
    + [f"preset_duty_{k}" for k in range(6)]
)
OUTPUTS = (
    [f"coarse_{k}" for k in range(5)]
    + [f"fine_{k}" for k in range(8)]
    + [f"dcc_pu_{k}" for k in range(7)]
    + [f"dcc_pd_{k}" for k in range(7)]
    + ["lost_clear", "chop", "locked", "held", "preset_done"]
)

HIGH = "cosim_high"
LOW = "cosim_low"


def wrapper_parameter(name: str, path: Path = WRAPPER) -> int:
    """Value of a numeric parameter of the co-simulation wrapper, as built into the library."""
    text = Path(path).read_text()
    found = re.search(rf"parameter\s+(?:\[[^\]]*\]\s*)?{name}\s*=\s*(?:\d+'d)?(\d+)\b", text)
    if not found:
        raise SimulationError(f"{path} has no numeric parameter {name}")
    return int(found.group(1))


def preset_pins(coarse: int, fine: int, duty: int = 0, cold: bool = False) -> dict[str, str]:
    """Constant digital nodes for the host's preset pins."""
    if not (0 <= coarse < 32 and 0 <= fine < 256 and -32 <= duty < 32):
        raise ValueError(f"preset out of range: coarse {coarse}, fine {fine}, duty {duty}")
    pins = {"cold": HIGH if cold else LOW}
    for name, value, width in (("coarse", coarse, 5), ("fine", fine, 8), ("duty", duty & 63, 6)):
        for k in range(width):
            pins[f"preset_{name}_{k}"] = HIGH if (value >> k) & 1 else LOW
    return pins


def controller_lines(inputs: dict[str, str], outputs: dict[str, str], delay: str = "50p",
                     library: Path = LIBRARY, name: str = "actrl") -> str:
    """Instance and model lines; every input must be connected, unused outputs may be left out."""
    missing = [pin for pin in INPUTS if pin not in inputs]
    unknown = [pin for pin in list(inputs) + list(outputs) if pin not in INPUTS + OUTPUTS]
    if missing or unknown:
        raise ValueError(f"controller pins missing {missing}, unknown {unknown}")
    if not Path(library).is_file():
        raise SimulationError(f"no co-simulation library {library}; build it first")

    # A d_cosim node list gives the most significant bit first.
    in_nodes = " ".join(inputs[pin] for pin in reversed(INPUTS))
    out_nodes = " ".join(outputs.get(pin, "null") for pin in reversed(OUTPUTS))
    return (
        f"{name} [{in_nodes}]\n+ [{out_nodes}] {name}_model\n"
        f".model {name}_model d_cosim simulation=\"{library}\" delay={delay}\n"
        f"{name}_high {HIGH} {name}_pullup\n.model {name}_pullup d_pullup\n"
        f"{name}_low {LOW} {name}_pulldown\n.model {name}_pulldown d_pulldown\n"
    )


# VCD
def read_vcd(path: str | Path) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Event times (s) and values of every one-bit wire in an eprvcd file; x and z read as NaN."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no VCD file {path}")
    scale = None
    codes = {}
    events = {}
    now = 0.0
    in_header = True
    words = path.read_text(errors="replace").split()
    index = 0
    while index < len(words):
        word = words[index]
        if in_header:
            if word == "$timescale":
                unit = "".join(words[index + 1:words.index("$end", index)])
                number = "".join(ch for ch in unit if ch.isdigit())
                prefix = unit[len(number):]
                factors = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
                if prefix not in factors:
                    raise SimulationError(f"{path}: unknown timescale {unit}")
                scale = int(number or 1) * factors[prefix]
            elif word == "$var":
                code, name = words[index + 3], words[index + 4]
                codes[code] = name
                events[name] = []
            elif word == "$enddefinitions":
                if scale is None or not codes:
                    raise SimulationError(f"{path}: no timescale or no wires")
                in_header = False
            index += 1
            continue
        if word.startswith("#"):
            try:
                now = int(word[1:]) * scale
            except ValueError:
                raise SimulationError(f"{path}: bad time stamp {word!r}") from None
        elif word[0] in "01xXzZ" and word[1:] in codes:
            value = float(word[0]) if word[0] in "01" else np.nan
            events[codes[word[1:]]].append((now, value))
        elif word.startswith("$"):
            pass
        else:
            raise SimulationError(f"{path}: cannot read {word!r}")
        index += 1
    if in_header:
        raise SimulationError(f"{path}: the header never ends")
    return {name: (np.array([t for t, _ in rows]), np.array([v for _, v in rows]))
            for name, rows in events.items()}


def level_at(wire: tuple[np.ndarray, np.ndarray], times: np.ndarray) -> np.ndarray:
    """Value of a wire just after each of the given times."""
    stamps, values = wire
    if stamps.size == 0:
        raise SimulationError("a wire without events")
    index = np.searchsorted(stamps, times, side="right") - 1
    return np.where(index >= 0, values[np.clip(index, 0, None)], np.nan)


def code_at(wires: dict, prefix: str, width: int, times: np.ndarray) -> np.ndarray:
    """A bus (prefix_0 .. prefix_{width-1}) read as an unsigned number at the given times."""
    code = np.zeros(len(times))
    for k in range(width):
        code += (2 ** k) * level_at(wires[f"{prefix}_{k}"], times)
    return code


def edges(wire: tuple[np.ndarray, np.ndarray], rising: bool = True) -> np.ndarray:
    stamps, values = wire
    previous = np.concatenate(([np.nan], values[:-1]))
    wanted = (values == 1) & (previous == 0) if rising else (values == 0) & (previous == 1)
    return stamps[wanted]
