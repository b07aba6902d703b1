# ==============================================================================
# modelsim.py   ngspice runs of the Verilog-A model
# ==============================================================================

import re
import subprocess
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
OSDI       = ROOT / "build" / "model" / "liptrak.osdi"
DEFAULT_CARD = (ROOT / "build" / "signoff" / "liptrak.sim.model" / "spec" / "model" / "tt"
                / "model_card.spice")
MODEL_NAME = "liptrak_fit"
TRIM_PINS  = [f"TRIM{pair}{bit}" for pair in "NP" for bit in range(4, -1, -1)]
FAILURES   = ("Error", "error:", "Timestep too small", "simulation(s) aborted",
              "could not be simulated", "no such vector", "No matching")


class ModelRunError(Exception):
    pass


def card_path(path=None):
    card = Path(path) if path else DEFAULT_CARD
    if not card.is_file():
        raise ModelRunError(f"model card {card} does not exist: run "
                            "'signoff sim signoff/liptrak.toml model --corner tt' first")
    if not OSDI.is_file():
        raise ModelRunError(f"{OSDI} does not exist: run 'make model' first")
    return card.resolve()


def instance(name="xreg", trim="trim", model=MODEL_NAME):
    """The model in place of the macro, with the macro's pin order."""
    pins = " ".join(f"{trim}{pin[4:].lower()}" for pin in TRIM_PINS)
    return f"N{name} vin 0 vref vout fb {pins} {model}"


def code_sources(code_n, code_p, vin_v, trim="trim"):
    """Static trim levels, VIN for a set bit."""
    lines = []
    for pair, code in (("n", code_n), ("p", code_p)):
        for bit in range(4, -1, -1):
            level = vin_v if (code >> bit) & 1 else 0
            lines.append(f"V{trim}{pair}{bit} {trim}{pair}{bit} 0 dc {level:g}")
    return lines


def run(deck, folder, name):
    """Write DECK as NAME.sp in FOLDER, run ngspice, return the log text."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                            cwd=folder, capture_output=True, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    for line in log.splitlines():
        for failure in FAILURES:
            if failure in line:
                raise ModelRunError(f"{name}: ngspice reports '{line.strip()}'")
    if result.returncode != 0:
        raise ModelRunError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    if not re.search(r"^@@end\s*$", log, flags=re.MULTILINE):
        raise ModelRunError(f"{name}: the log ends before the last analysis, see {log_path}")
    return log


def control(lines):
    """A .control block that loads the model first and ends with a marker."""
    return "\n".join([".control", f"pre_osdi {OSDI}", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", *lines,
                      "echo @@end", ".endc"])
