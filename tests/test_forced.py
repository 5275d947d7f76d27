# ------------------------------------------------------------------
# test_forced.py   offset rewiring and forced-run responses
# ------------------------------------------------------------------

import numpy as np
import pytest

from lpf import LpfError
from lpf.forced import (CLOCK_PERIOD, HOLD, SETTLE_PERIODS, case_name, force_inputs,
                        read_cases)

# ------------------------------------------------------------------
# Synthetic netlists
# ------------------------------------------------------------------

EXTRACTED_INT1 = """.subckt lpf_int1 VDD VSS VIN V2 V1 OUT1 J1 VCM VVG VL1 VL2 IB
X11 xota_tail VVG xota_foldr VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 mult=20 m=20
X13 VVG P1EB xscn_sd1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 mult=2 m=2
X89 xota_tail J1 xota_foldl VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 mult=20 m=20
Cw24 J1 VVG 1.4e-14
.ends lpf_int1
"""

SCHEMATIC = """.subckt lpf_int{index} VDD VSS VVG J{index} OUT{index} IB
xota VDD VSS VVG J{index} OUT{index} IB lpf_ota
.ends lpf_int{index}
"""

OTA = """.subckt lpf_ota VDD VSS INP INM OUT IB
xpinp foldr INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 mult=20 m=20
.ends lpf_ota
"""


def netlist(int1=EXTRACTED_INT1):
    return int1 + SCHEMATIC.format(index=2) + SCHEMATIC.format(index=3) + OTA


def test_extracted_and_schematic_inputs_are_each_rewired_once():
    text = force_inputs(netlist())
    assert "X11 xota_tail forced_inp1 xota_foldr VDD" in text
    assert "voffset1 forced_inp1 VVG {offset1}" in text
    assert "xota VDD VSS forced_inp2 J2 OUT2 IB lpf_ota" in text
    assert "voffset3 forced_inp3 VVG {offset3}" in text
    assert "X89 xota_tail J1 xota_foldl" in text
    assert "xpinp foldr INP tail" in text


def test_schematic_int1_is_rewired_by_its_ota_line():
    text = force_inputs(netlist(SCHEMATIC.format(index=1)))
    assert "xota VDD VSS forced_inp1 J1 OUT1 IB lpf_ota" in text


def test_source_follows_a_continued_device_line():
    int1 = EXTRACTED_INT1.replace("mult=20 m=20\nX13", "\n+ mult=20 m=20\nX13", 1)
    lines = force_inputs(netlist(int1)).splitlines()
    device = next(index for index, line in enumerate(lines) if line.startswith("X11 "))
    assert lines[device + 1] == "+ mult=20 m=20"
    assert lines[device + 2].startswith("voffset1 ")


def test_missing_input_device_fails():
    int1 = EXTRACTED_INT1.replace("X11 xota_tail VVG", "X11 xota_tail J1")
    with pytest.raises(LpfError, match="lpf_int1: 0 OTA inputs"):
        force_inputs(netlist(int1))


def test_missing_ota_line_fails():
    text = netlist().replace("xota VDD VSS VVG J3 OUT3 IB lpf_ota\n", "")
    with pytest.raises(LpfError, match="lpf_int3: 0 OTA inputs"):
        force_inputs(text)


def test_input_device_found_twice_fails():
    int1 = EXTRACTED_INT1.replace(
        "X13 ", "X12 xota_foldr VVG xota_tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1\nX13 ")
    with pytest.raises(LpfError, match="lpf_int1: 2 OTA inputs"):
        force_inputs(netlist(int1))


def test_ota_line_found_twice_fails():
    line = "xota VDD VSS VVG J2 OUT2 IB lpf_ota\n"
    text = netlist().replace(line, line + line.replace("xota", "xotb"))
    with pytest.raises(LpfError, match="lpf_int2: 2 OTA inputs"):
        force_inputs(text)

# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

VOLTS   = 2e-3
PERIODS = 40
GAINS   = {1: 7.0, 2: 3.4, 3: 3.7}


def write_case(folder, index, gain=0.0, tau=20e-6, held=VOLTS):
    """Wave file of one case: P1 high over the first half of each period
    after the hold, VOUT stepping from 0.9 V to its shifted level."""
    time = np.arange(0, HOLD + PERIODS * CLOCK_PERIOD, 20e-9)
    clocked = np.clip(time - HOLD, 0, None)
    p1 = np.where((time > HOLD) & (np.mod(clocked, CLOCK_PERIOD) < CLOCK_PERIOD / 2), 1.8, 0.0)
    vout = 0.9 + gain * VOLTS * (1 - 0.2 * np.exp(-clocked / tau))
    vvg = np.full_like(time, 0.2)
    junctions = [vvg + (held if index == ota else 0.0) for ota in (1, 2, 3)]
    columns = np.column_stack([time, vout, p1, np.full_like(time, 1.8), *junctions, vvg])
    np.savetxt(folder / f"{case_name(index)}.txt", columns, fmt="%.9e",
               header="time vout p1 vdd j1 j2 j3 vvg", comments="")


def write_run(folder, changes=None):
    write_case(folder, None)
    for index, gain in GAINS.items():
        write_case(folder, index, gain, **(changes or {}).get(index, {}))


def test_settled_run_gives_each_response(tmp_path):
    write_run(tmp_path)
    result = read_cases(tmp_path, VOLTS)
    assert result.nominal_v == pytest.approx(0.9)
    for index, gain in GAINS.items():
        assert result.responses[index] == pytest.approx(gain, rel=1e-6)


def test_run_still_moving_fails(tmp_path):
    # about 3 % of the shift decays over the settling window
    write_run(tmp_path, {2: {"tau": SETTLE_PERIODS * CLOCK_PERIOD / 0.25}})
    with pytest.raises(LpfError, match="forced_ota2.txt: .* not settled"):
        read_cases(tmp_path, VOLTS)


def test_offset_missing_from_the_junction_fails(tmp_path):
    write_run(tmp_path, {3: {"held": 0.0}})
    with pytest.raises(LpfError, match="J3 held"):
        read_cases(tmp_path, VOLTS)


def test_garbled_wave_file_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "forced_ota1.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(LpfError, match="forced_ota1.txt"):
        read_cases(tmp_path, VOLTS)


def test_missing_wave_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "forced_nominal.txt").unlink()
    with pytest.raises(LpfError, match="forced_nominal.txt: no such waveform file"):
        read_cases(tmp_path, VOLTS)


def test_run_cut_short_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "forced_ota3.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) // 2]))
    with pytest.raises(LpfError, match="forced_ota3.txt: its phase 1 edges differ"):
        read_cases(tmp_path, VOLTS)
