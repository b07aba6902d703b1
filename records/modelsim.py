# ==============================================================================
# modelsim.py   ngspice runs of the Verilog-A model
# ==============================================================================

import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
OSDI       = ROOT / "build" / "model" / "liptrak.osdi"
DEFAULT_CARD = (ROOT / "build" / "signoff" / "liptrak.sim.model" / "spec" / "model" / "tt"
                / "model_card.spice")
MODEL_NAME = "liptrak_fit"
TRIM_PINS  = [f"TRIM{pair}{bit}" for pair in "NP" for bit in range(4, -1, -1)]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from liptrak.command import SPICE_FAILURES as FAILURES  # noqa: E402,F401
from liptrak.command import BenchError, ngspice  # noqa: E402


class ModelRunError(BenchError):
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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return ngspice(folder, name, deck)
    except ModelRunError:
        raise
    except BenchError as error:
        raise ModelRunError(str(error)) from None


def control(lines):
    """A .control block that loads the model first and ends with a marker."""
    return "\n".join([".control", f"pre_osdi {OSDI}", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", *lines,
                      "echo @@end", ".endc"])
