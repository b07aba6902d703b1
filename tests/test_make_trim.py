# ==============================================================================
# test_make_trim.py   the README's trim commands in a fresh folder
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def fresh(tmp_path):
    """A folder holding what a clone holds for the trim targets, and no build/."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "liptrak", tmp_path / "liptrak",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def make(folder, *arguments):
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), *arguments],
                          capture_output=True, text=True)


def test_trim_plan_in_a_fresh_folder(fresh):
    result = make(fresh, "trim-plan", "VIN=3.3")
    assert result.returncode == 0, result.stderr
    plan = (fresh / "build" / "trim" / "plan.csv").read_text().splitlines()
    assert plan[0].startswith("step,")
    assert len(plan) == 17
    assert "Traceback" not in result.stderr


def test_trim_solve_of_a_good_file(fresh):
    shutil.copy(CASES / "trim_meas_good.csv", fresh / "meas.csv")
    result = make(fresh, "trim-solve", "MEAS=meas.csv")
    assert result.returncode == 0, result.stderr
    assert "code_n = " in result.stdout and "code_p = " in result.stdout
    assert (fresh / "build" / "trim" / "codes.csv").is_file()


@pytest.mark.parametrize("case, words", [
    (None, "No such file"),
    ("trim_meas_garbled.csv", "measurement rejected"),
    ("trim_meas_truncated.csv", "measurement rejected"),
])
def test_trim_solve_refuses_a_bad_file(fresh, case, words):
    if case is not None:
        shutil.copy(CASES / case, fresh / "meas.csv")
    result = make(fresh, "trim-solve", "MEAS=meas.csv")
    assert result.returncode != 0
    assert words in result.stderr
    assert "Traceback" not in result.stderr
    assert not (fresh / "build" / "trim" / "codes.csv").exists()
