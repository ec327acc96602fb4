"""Running ngspice from the command benches."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|simulation interrupted|timestep too small|no such vector", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice failed or printed an error."""


def project_root():
    return Path(__file__).resolve().parent.parent


def standard_cells():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def cosim_library():
    library = project_root() / "build/sar_cosim.so"
    if not library.is_file():
        raise SimulationError(f"{library} is missing; build it with 'make cosim'")
    return library


def signoff_file(name):
    """The file that signoff names in the environment variable NAME."""
    path = os.environ.get(name)
    if not path or not Path(path).is_file():
        raise SimulationError(f"{name} is not set to a file; run this bench through signoff")
    return Path(path)


def header_lines():
    """The corner's models and parameters, and the cells, as signoff gives them."""
    return [f".include {signoff_file(name)}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]


def run(deck_text, name, folder):
    """Write and run one deck in batch mode, return its figures and its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        detail = "\n".join(bad[:10]) or text[-2000:]
        raise SimulationError(f"{deck.name} failed (exit {result.returncode}):\n{detail}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, text
