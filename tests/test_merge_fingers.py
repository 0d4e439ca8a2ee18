import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parents[1] / "scripts/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CORE = """.subckt core a b g h VSS
X0 a g b VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=5 w=10 l=0.15
X1 b g a VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=6 as=4 ps=7 w=10 l=0.15
X2 a h b VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=0.15
X3 a g b VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=0.5
X4 a b VSS sky130_fd_pr__res_high_po_0p69 l=265
Cw0 a VSS 1e-15
.ends core"""


def test_fingers_between_the_same_nets_merge():
    lines = merge_fingers.merge(CORE.splitlines())
    fets = [line for line in lines if "fet" in line]
    assert len(fets) == 3
    merged = next(line for line in fets if " g " in line and "l=0.15" in line)
    values = dict(word.split("=") for word in merged.split()[6:])
    assert (float(values["w"]), values["nf"]) == (20, "2")
    # the second finger is turned round, so its source area counts as drain
    assert float(values["ad"]) + float(values["as"]) == pytest.approx(10)
    assert {float(values["ad"]), float(values["as"])} == {1 + 4, 2 + 3}


def test_other_lines_pass_through():
    lines = merge_fingers.merge(CORE.splitlines())
    assert "X4 a b VSS sky130_fd_pr__res_high_po_0p69 l=265" in lines
    assert "Cw0 a VSS 1e-15" in lines
    assert lines[-1] == ".ends core"


def test_unknown_parameters_are_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", ".ends"])
