# ------------------------------------------------------------------
# test_merge_units.py   merging of parallel unit devices
# ------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_units.py"
SPEC = importlib.util.spec_from_file_location("merge_units", SCRIPT)
merge_units = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_units)

NETLIST = """\
* cell, extracted by Magic
.subckt cell A G B VSS T P
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=100 ps=400 w=8 l=8
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=12 as=0 ps=0 w=8 l=8
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=0 ps=0 w=8 l=8
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=0 ps=0 w=4 l=8
X4 A P B VSS sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=0 ps=0 w=8 l=8
X5 T P sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X6 T P sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X7 P T sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X8 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=0 ps=0 w=8 l=8
+ m=1
C0 A VSS 1.5f
C1 T P 4.86e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_known_answer():
    text, (before, after) = merge_units.merge(NETLIST)
    assert (before, after) == (9, 6)
    lines = devices(text)
    assert [words[0] for words in lines] == ["X0", "X3", "X4", "X5", "X7", "X8"]

    # drain and source of X1 are swapped, so its ad joins the group's as
    unit = params(lines[0])
    assert unit["mult"] == unit["m"] == "3"
    assert float(unit["ad"]) == pytest.approx((2 + 0 + 2) / 3)
    assert float(unit["as"]) == pytest.approx((100 + 3 + 0) / 3)
    assert float(unit["ps"]) == pytest.approx((400 + 12 + 0) / 3)
    assert (unit["w"], unit["l"]) == ("8", "8")

    mim = params(lines[3])
    assert lines[3][1:3] == ["T", "P"]
    assert mim["mult"] == mim["m"] == "2"
    assert "m" not in params(lines[4])


def test_unmerged_lines_and_capacitors_kept():
    text, _ = merge_units.merge(NETLIST)
    kept = NETLIST.splitlines()
    for line in text.splitlines():
        if line.startswith(("C", ".", "*")):
            assert line in kept
    assert text.splitlines()[1] == ".subckt cell A G B VSS T P"
    assert "X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=0 ps=0 w=4 l=8" in text
    assert sum(line.startswith("C") for line in text.splitlines()) == 2


def test_junction_totals_kept():
    text, _ = merge_units.merge(NETLIST)
    group = params(devices(text)[0])
    total = float(group["ad"]) * 3 + float(group["as"]) * 3
    assert total == pytest.approx(2 + 100 + 3 + 0 + 2 + 0)


@pytest.mark.parametrize("line", [
    "Q1 A B C qmodel",
    "X9 A B",
    "X9 A G B VSS sky130_fd_pr__nfet_01v8 w=eight l=8",
    "X9 A G w=8 B VSS sky130_fd_pr__nfet_01v8",
])
def test_garbled_line_fails(line, tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(NETLIST.replace(".ends cell", line + "\n.ends cell"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_units:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_empty_input_fails():
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge("")
