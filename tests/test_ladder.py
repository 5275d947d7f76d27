# ------------------------------------------------------------------
# test_ladder.py   ladder capacitors and upper netlist levels
# ------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from lpf import LpfError, ladder

CELLS    = Path(__file__).resolve().parents[1] / "cells"
SECTIONS = ("lpf_scn1", "lpf_scn2", "lpf_scn3")
NAMES    = {"CIN", "C1", "D1", "K21", "K12", "C2", "K32", "K23", "C3", "D3"}
UNIT     = re.compile(r"(?im)^x(\w+)\s.*\bsky130_fd_pr__(nfet_01v8|cap_mim_m3_1)\b.*\bm=(\d+)")

# Flat lpf_int1 in the form that the extraction writes, with dummy units on
# VSS, edge units that share a J1 diffusion, an OTA capacitor, a switch and
# couplings to nets off the plates.
INT1 = """\
* lpf_int1, flat
.subckt lpf_int1 VDD VSS VIN V2 V1 OUT1 J1 VCM VVG VL1 VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB IB
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=4.98 pd=16.58 ps=35.73 mult=116 m=116
X1 VSS V1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=7 w=7 mult=44 m=44
X3 xscn_bcin xscn_bcin sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X4 xscn_tcin xscn_bcin sky130_fd_pr__cap_mim_m3_1 l=7 w=7 mult=74 m=74
X5 J1 V1 J1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=4.65 pd=16.58 ps=33.27 mult=236 m=236
X6 xscn_sd1 xscn_gd1 xscn_sd1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=4.71
+ pd=16.58 ps=33.66 mult=34 m=34
X7 xscn_sk21 xscn_gk21 xscn_sk21 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=4.70 pd=16.58 ps=33.61 mult=38 m=38
X8 xota_ccn OUT1 sky130_fd_pr__cap_mim_m3_1 l=7 w=7 mult=220 m=220
X9 xscn_gd1 P2 V1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 J1 V1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
{couplings}
Cw20 OUT1 V1 5.1e-13
Cw21 J1 VSS 4.69e-13
Cw22 J1 xscn_sd1 1.55e-13
Cw23 V1 xscn_gd1 3.3e-14
Cw24 xscn_tcin VSS 1.2e-14
Cw25 xota_ccn xscn_tcin 4f
.ends lpf_int1
"""
COUPLINGS = """\
Cw0 J1 V1 2.17e-13
Cw1 OUT1 J1 217f
Cw2 xscn_tcin xscn_bcin 3.2e-15
Cw3 xscn_bcin xscn_tcin 0.8f
Cw4 xscn_sd1 xscn_gd1 2.68e-14
Cw5 xscn_gk21 xscn_sk21 0.7f"""
INT1_UNITS = {"CIN": ("mim", 74,  4.0e-15),
              "C1":  ("mos", 236, 434e-15),
              "D1":  ("mos", 34,  26.8e-15),
              "K21": ("mos", 38,  0.7e-15)}

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------


def cell(name):
    return (CELLS / f"{name}.spice").read_text()


def sections():
    return "\n".join(cell(name) for name in SECTIONS)


def extracted(couplings=COUPLINGS):
    return INT1.format(couplings=couplings) + cell("lpf_scn2") + cell("lpf_scn3")


def drawn(text):
    """Kind and unit count of each ladder capacitor, as written in the cells."""
    found = {}
    for name, model, count in UNIT.findall(text):
        found[name.upper()] = ("mos" if model == "nfet_01v8" else "mim", int(count))
    return found


def edit_line(text, start, old, new):
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(hits) == 1 and old in lines[hits[0]], f"no single line {start!r} holding {old!r}"
    lines[hits[0]] = lines[hits[0]].replace(old, new)
    return "\n".join(lines) + "\n"


def summary(capacitors):
    return {name: (capacitor.kind, capacitor.units) for name, capacitor in capacitors.items()}

# ------------------------------------------------------------------
# Drawn sections
# ------------------------------------------------------------------


def test_drawn_counts():
    expected = drawn(sections())
    assert set(expected) == NAMES

    capacitors = ladder.ladder_capacitors(sections())
    assert summary(capacitors) == expected
    assert all(capacitor.coupling_f == 0 for capacitor in capacitors.values())


def test_changed_count_is_seen():
    text = edit_line(sections(), "xc3 ", "mult=201 m=201", "mult=102 m=102")
    assert drawn(text)["C3"] == ("mim", 102)
    assert ladder.ladder_capacitors(text)["C3"].units == 102


def test_identical_repeat_accepted():
    text = sections() + cell("lpf_scn2") + cell("lpf_scn3")
    assert summary(ladder.ladder_capacitors(text)) == drawn(sections())

# ------------------------------------------------------------------
# Extracted lpf_int1
# ------------------------------------------------------------------


def test_extracted_counts_and_coupling():
    capacitors = ladder.ladder_capacitors(extracted())
    expected = drawn(cell("lpf_scn2") + cell("lpf_scn3"))
    expected.update({name: (kind, units) for name, (kind, units, _) in INT1_UNITS.items()})
    assert summary(capacitors) == expected

    # pytest's default absolute tolerance of 1e-12 would pass any femtofarad value
    for name, capacitor in capacitors.items():
        coupling = INT1_UNITS.get(name, ("", 0, 0.0))[2]
        assert capacitor.coupling_f == pytest.approx(coupling, rel=1e-9, abs=0), name


@pytest.mark.parametrize("line", ["Cw0 J1 V1 2.17e-13",
                                  "Cw0 V1 J1 217f",
                                  "Cw0 OUT1 J1 217f",
                                  "Cw0 J1 OUT1 2.17e-13",
                                  "Cw0 j1 out1 0.217p"])
def test_c1_coupling_either_order(line):
    capacitors = ladder.ladder_capacitors(extracted(line))
    assert capacitors["C1"].coupling_f == pytest.approx(217e-15, rel=1e-9, abs=0)
    assert capacitors["CIN"].coupling_f == 0

# ------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------


FAULTS = {
    "missing":       (lambda text: edit_line(text, "xk32 ", "xk32", "* xk32"),
                      "netlist has no K32"),
    "twice":         (lambda text: edit_line(text, "xc3 ", "xc3 ",
                                             "xc3b V3 J3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1\nxc3 "),
                      "C3 appears twice"),
    "unit size":     (lambda text: edit_line(text, "xc2 ", "w=8 l=8", "w=6 l=8"),
                      "C2 unit is 6 x 8"),
    "mult and m":    (lambda text: edit_line(text, "xk12 ", "mult=31 m=31", "mult=31 m=13"),
                      "mult and m differ"),
    "fraction":      (lambda text: edit_line(text, "xd3 ", "mult=29 m=29", "mult=2.5 m=2.5"),
                      "not a positive integer"),
    "no width":      (lambda text: edit_line(text, "xd1 ", "w=8 ", ""),
                      "w or l missing"),
    "mim for mos":   (lambda text: edit_line(text, "xk23 ",
                                             "SK23 GK23 SK23 VSS sky130_fd_pr__nfet_01v8 w=8 l=8",
                                             "GK23 SK23 sky130_fd_pr__cap_mim_m3_1 w=7 l=7"),
                      "K23 is a mim device"),
    "no last ends":  (lambda text: edit_line(text, ".ends lpf_scn3", ".ends lpf_scn3", ""),
                      "lpf_scn3 has no .ends"),
    "no inner ends": (lambda text: edit_line(text, ".ends lpf_scn1", ".ends lpf_scn1", ""),
                      "lpf_scn2 opens inside lpf_scn1"),
    "redefined":     (lambda text: text + edit_line(cell("lpf_scn2"), "xk12 ", "mult=31 m=31",
                                                       "mult=30 m=30"),
                      "lpf_scn2 is defined twice, differently"),
    "empty":         (lambda text: "", "netlist has no CIN, C1"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_drawn_fault_fails(fault):
    edit, message = FAULTS[fault]
    with pytest.raises(LpfError, match=message):
        ladder.ladder_capacitors(edit(sections()))


@pytest.mark.parametrize("couplings, message",
                         [("Cw0 J1 V1 2.17x", "'2.17x' is not a number"),
                          ("Cw0 J1 V1", "Cw0: capacitor without a value"),
                          ("Cw0 J1 V1 c=217f", "is not a number")])
def test_garbled_coupling_fails(couplings, message):
    with pytest.raises(LpfError, match=message):
        ladder.ladder_capacitors(extracted(couplings))


def test_extracted_beside_drawn_fails():
    # the flat lpf_int1 already holds every capacitor of lpf_scn1
    with pytest.raises(LpfError, match="appears twice"):
        ladder.ladder_capacitors(extracted() + cell("lpf_scn1"))


def test_continuation_first_fails():
    with pytest.raises(LpfError, match="continuation"):
        ladder.ladder_capacitors("+ m=2\n" + sections())

# ------------------------------------------------------------------
# Upper levels
# ------------------------------------------------------------------


def defined(text):
    return sorted(name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text))


def test_upper_levels_around_extracted_int1():
    netlist = extracted() + cell("lpf_ota") + cell("lpf_tg") + cell("lpf_bias") + cell("lpf_clkgen")
    text = ladder.upper_levels(CELLS / "lpf_top.spice", netlist)
    assert defined(text) == ["lpf_int2", "lpf_int3", "lpf_scn1", "lpf_top"]
    assert not re.search(r"(?im)^\.include", text)

    blocks = ladder.subcircuits(text)
    for name in ("lpf_int2", "lpf_top"):
        assert blocks[name] == ladder.subcircuits(cell(name))[name]


def test_upper_levels_around_sections():
    text = ladder.upper_levels(CELLS / "lpf_top.spice", sections())
    assert defined(text) == ["lpf_int1", "lpf_int2", "lpf_int3", "lpf_top"]


def test_upper_levels_missing_include_fails(tmp_path):
    shutil.copy(CELLS / "lpf_top.spice", tmp_path)
    with pytest.raises(LpfError, match="lpf_int1.spice: no such file"):
        ladder.upper_levels(tmp_path / "lpf_top.spice", sections())


def test_upper_levels_missing_top_fails(tmp_path):
    with pytest.raises(LpfError, match="no such file"):
        ladder.upper_levels(tmp_path / "lpf_top.spice", sections())


def test_upper_levels_nothing_left_fails():
    netlist = "\n".join(cell(name) for name in
                        ("lpf_int1", "lpf_int2", "lpf_int3", "lpf_top") + SECTIONS)
    with pytest.raises(LpfError, match="already in the netlist"):
        ladder.upper_levels(CELLS / "lpf_top.spice", netlist)

# ------------------------------------------------------------------
# Switched plates by net
# ------------------------------------------------------------------

SWITCHED = """
.subckt tg A B CK CKB VDD VSS
xn A CK B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xp A CKB B VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends tg
.subckt scn J VVG GATE P1E P1EB P2E P2EB VDD VSS
xcap PLATE GATE PLATE VSS sky130_fd_pr__nfet_01v8 w=8 l=8 m=3
xs1 PLATE VVG P1E P1EB VDD VSS tg
xs2 PLATE J P2E P2EB VDD VSS tg
cw PLATE VSS 10f
.ends scn
.subckt sec J VVG GATE P1E P1EB P2E P2EB VDD VSS
xscn J VVG GATE P1E P1EB P2E P2EB VDD VSS scn
* a plate switched in the drawn section's own flat style
X7 VVG P1E xflat VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X8 xflat P2E J VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends sec
"""


def test_flatten_names_nets_as_ngspice():
    circuits = ladder.subcircuits(SWITCHED)
    devices = ladder.flatten(["xa j1 vvg g1 p1e p1eb p2e p2eb vdd 0 sec"], circuits)
    names = {name: pins for name, _, pins in devices}
    assert names["xa.xscn.xcap"] == ["xa.xscn.plate", "g1", "xa.xscn.plate", "0"]
    assert names["xa.xscn.xs1.xn"] == ["xa.xscn.plate", "p1e", "vvg", "0"]
    assert names["xa.xscn.cw"] == ["xa.xscn.plate", "0"]


def test_switched_plates_found_in_both_styles():
    circuits = ladder.subcircuits(SWITCHED)
    lines = ["xa j1 vvg g1 p1e p1eb p2e p2eb vdd 0 sec",
             "xb j2 vvg g2 p1e p1eb p2e p2eb vdd 0 sec"]
    plates = ladder.switched_plates(ladder.flatten(lines, circuits), ("j1", "j2"))
    assert plates == {"j1": ["xa.xflat", "xa.xscn.plate"], "j2": ["xb.xflat", "xb.xscn.plate"]}


def test_plate_on_two_junctions_fails():
    circuits = ladder.subcircuits(SWITCHED)
    lines = ["xa j1 vvg g1 p1e p1eb p2e p2eb vdd 0 sec",
             "xc j2 p2e xa.xscn.plate 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15"]
    with pytest.raises(LpfError, match="more than one junction"):
        ladder.switched_plates(ladder.flatten(lines, circuits), ("j1", "j2"))


def test_wrong_port_count_fails():
    circuits = ladder.subcircuits(SWITCHED)
    with pytest.raises(LpfError, match="ports"):
        ladder.flatten(["xa j1 vvg g1 sec"], circuits)
