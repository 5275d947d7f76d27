# ------------------------------------------------------------------
# test_twin.py   committed all-MIM twin against its generator
# ------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
SPEC = importlib.util.spec_from_file_location("make_twin", CELLS / "make_twin.py")
make_twin = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_twin)


def committed_side(text):
    found = re.search(r"unit of (\S+) um square", text)
    assert found, "twin file lacks its generator note"
    return float(found[1])


@pytest.mark.parametrize("section", make_twin.SECTIONS)
def test_twin_matches_generator(section):
    twin = (CELLS / f"{section}_mim.spice").read_text()
    side = committed_side(twin)
    lines = make_twin.rewrite((CELLS / f"{section}.spice").read_text(), side).splitlines(keepends=True)
    body = "".join(lines[:3]) + "".join(lines[3:])
    twin_lines = twin.splitlines(keepends=True)
    assert "".join(twin_lines[:3] + twin_lines[5:]) == body


@pytest.mark.parametrize("section", make_twin.MOS_SECTIONS)
def test_mos_half_matches_generator(section):
    half = (CELLS / f"{section}_mos.spice").read_text()
    lines = make_twin.rewrite((CELLS / f"{section}.spice").read_text(), None,
                              make_twin.MOS_NAMES).splitlines(keepends=True)
    half_lines = half.splitlines(keepends=True)
    assert "".join(half_lines[:3] + half_lines[5:]) == "".join(lines)
    body = [line for line in half_lines if not line.startswith("*")]
    assert not re.search(r"\blpf_int1\b", "".join(body))


@pytest.mark.parametrize("section", make_twin.SECTIONS)
def test_twin_has_no_mos_unit(section):
    twin = (CELLS / f"{section}_mim.spice").read_text()
    assert not re.search(r"(?i)sky130_fd_pr__nfet_01v8\s+w=8\s+l=8", twin)


def test_rewrite_rejects_a_unit_that_is_not_a_capacitor():
    line = "xbad d g s VSS sky130_fd_pr__nfet_01v8 w=8 l=8 mult=2 m=2\n"
    with pytest.raises(SystemExit):
        make_twin.rewrite("*\n*\n*\n" + line, 15.52)
