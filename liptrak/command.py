# -----------------------------------------------------------------------------
# command.py: plumbing of the command benches
# -----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

SPICE_FAILURES = ("Error", "error:", "Timestep too small", "simulation(s) aborted",
                  "could not be simulated", "not available", "no such vector", "No matching")
END_MARK = "@@end"


class BenchError(Exception):
    pass


def header_at(text, temp, vdd):
    """The run's header with its temperature and supply replaced."""
    lines, seen_temp, seen_vdd = [], False, False
    for line in text.splitlines():
        if re.match(r"\s*\.temp\b", line, re.IGNORECASE):
            line, seen_temp = f".temp {temp}", True
        elif re.match(r"\s*\.param\b.*\bvdd\s*=", line, re.IGNORECASE):
            line = re.sub(r"\bvdd\s*=\s*('[^']*'|\{[^}]*\}|\S+)", f"vdd={vdd}", line,
                          flags=re.IGNORECASE)
            seen_vdd = True
        lines.append(line)
    if not seen_temp:
        lines.append(f".temp {temp}")
    if not seen_vdd:
        lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def environment():
    """Paths and conditions that signoff hands a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_TEMP", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    root = Path(os.environ.get("ROOT") or os.getcwd()).resolve()
    setup = {"root": root,
             "dir": Path(os.environ["SIGNOFF_DIR"]).resolve(),
             "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
             "circuit": root / "ip" / "liptrak.spice"}
    for key in ("netlist", "circuit"):
        if not setup[key].is_file():
            raise BenchError(f"{setup[key]} does not exist")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER {header} does not exist")
    setup["header_text"] = header.read_text()
    try:
        setup["temp"] = float(os.environ["SIGNOFF_TEMP"])
        setup["vdd"] = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
    setup["dir"].mkdir(parents=True, exist_ok=True)
    return setup


def check_log(name, log):
    if not re.search(rf"^{END_MARK}\s*$", log, flags=re.MULTILINE):
        raise BenchError(f"{name}: the log ends before the last analysis finished")
    for line in log.splitlines():
        for failure in SPICE_FAILURES:
            if failure in line:
                raise BenchError(f"{name}: ngspice reports '{line.strip()}'")


def ngspice(folder, name, deck):
    """Write NAME.sp into FOLDER and run it; the deck echoes END_MARK last."""
    folder = Path(folder).resolve()
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                            cwd=folder, capture_output=True, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    check_log(name, log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    return log
