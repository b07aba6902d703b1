# ==============================================================================
# test_reduce_extraction.py   merging fingers and dropping tiny capacitors
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("reduce_extraction",
                                              ROOT / "layout" / "reduce_extraction.py")
reduce_extraction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extraction)

NETLIST = """* core, extracted by Magic
.subckt core A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=1
X1 B G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=4.4 as=0.2 ps=1.8 w=1.5 l=1
X2 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=2
X3 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2 l=1
X4 B A sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 A B 2.5f
Cw1 A G 9e-17
Cw2 B G 1.2e-16
.ends core
"""


def devices(text):
    return [line.split() for line in text if line.startswith("X")]


def test_parallel_fingers_merge_with_their_junctions():
    text, counts = reduce_extraction.reduce(NETLIST.splitlines())
    mos = [fields for fields in devices(text) if "fet" in fields[5]]
    assert counts["mos_in"] == 4 and counts["mos_out"] == 3
    merged = reduce_extraction.parameters(mos[0][6:])
    # X1 is X0 turned round: its source area joins X0's drain area
    assert [float(merged[name]) for name in ("w", "ad", "as", "pd", "ps")] == \
        pytest.approx([3.5, 0.5, 1.1, 4.4, 9.6])
    assert [fields[0] for fields in mos] == ["X0", "X2", "X3"]


def test_other_lengths_and_nets_stay_apart():
    text, _ = reduce_extraction.reduce(NETLIST.splitlines())
    widths = {fields[0]: reduce_extraction.parameters(fields[6:])["w"]
              for fields in devices(text) if "fet" in fields[5]}
    assert widths["X2"] == "2" and widths["X3"] == "2"
    assert any(fields[0] == "X4" for fields in devices(text))


def test_tiny_capacitors_are_dropped():
    text, counts = reduce_extraction.reduce(NETLIST.splitlines())
    kept = [line.split()[0] for line in text if line.startswith("C")]
    assert kept == ["Cw0", "Cw2"]
    assert counts["farads_in"] == pytest.approx(2.71e-15)
    assert counts["farads_out"] == pytest.approx(2.62e-15)


@pytest.mark.parametrize("text, words", [
    ("* empty\n", "no transistor"),
    (".subckt c A\nX0 A A A A sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n", "no ad"),
    (".subckt c A\nX0 A A A A sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1x l=1\n.ends\n",
     "not a number"),
    (".subckt c A\nX0 A A A A sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1 l=1\n", "ends inside"),
])
def test_garbled_netlists_are_refused(text, words):
    with pytest.raises(reduce_extraction.ReduceError, match=words):
        reduce_extraction.reduce(text.splitlines())


def test_command_line(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(NETLIST)
    target = tmp_path / "core.reduced.spice"
    assert reduce_extraction.main(["x", str(source), str(target)]) == 0
    assert target.read_text().startswith("* written by layout/reduce_extraction.py")
    assert reduce_extraction.main(["x", str(tmp_path / "none.spice"), str(target)]) == 1
