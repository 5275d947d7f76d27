# ------------------------------------------------------------------
# test_steady.py   bench start state against a stepped ladder
# ------------------------------------------------------------------

import numpy as np
import pytest

from lpf import LpfError, steady
from lpf.noise import CLOCK_HZ

PERIOD = 1 / CLOCK_HZ
COUNTS = {"CIN": 74, "C1": 236, "D1": 34, "K12": 31, "C2": 240,
          "K21": 38, "K23": 30, "C3": 201, "D3": 29, "K32": 34}

MOS_LINE = "xc1 J1 V1 J1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 mult=236 m=236"

# ------------------------------------------------------------------
# Stepped ladder
# ------------------------------------------------------------------


def stepped_state(caps, freq, periods):
    """Charge equations stepped once a period from rest, with the input
    sampled at the end of each phase 1. Returns the state at t = periods * T."""
    c = caps
    u1 = u2 = v3 = 0.0
    for n in range(1, periods + 1):
        vin = np.sin(2 * np.pi * freq * (n - 0.5) * PERIOD)
        u1 = (c["CIN"] * vin - c["K21"] * u2 + c["C1"] * u1) / (c["C1"] + c["D1"])
        v3 = (c["K23"] * u2 + c["C3"] * v3) / (c["C3"] + c["D3"])
        held_u2 = u2
        u2 = u2 + (c["K12"] * u1 - c["K32"] * v3) / c["C2"]
    return {"v1": u1, "v2": held_u2, "vout": v3}


@pytest.mark.parametrize("freq", [1e3, 4e3])
def test_start_matches_stepped_ladder(freq):
    # 4096 periods is 32 ms, whole periods of both tones and some 270 time constants
    periods = 4096
    expected = stepped_state(COUNTS, freq, periods)
    state = steady.start_state(COUNTS, freq)
    for node in steady.NODES:
        assert state[node] == pytest.approx(expected[node], abs=1e-9)


def test_start_scales_with_ratio():
    # nodes 1 and 2 follow the MIM-to-MOS ratio, the output does not
    scaled = {name: value * (0.5 if name in ("C1", "D1", "K21", "C2", "K12", "K23") else 1)
              for name, value in COUNTS.items()}
    base = steady.start_state(COUNTS, 1e3)
    state = steady.start_state(scaled, 1e3)
    assert state["v1"] == pytest.approx(2 * base["v1"], rel=1e-9)
    assert state["v2"] == pytest.approx(2 * base["v2"], rel=1e-9)
    assert state["vout"] == pytest.approx(base["vout"], rel=1e-9)


def test_start_output_on_the_passband_tone():
    # about -0.13 dB and 30 degrees of lag at 1 kHz, so sin(-30 deg) at t = 0
    state = steady.start_state(COUNTS, 1e3)
    assert state["vout"] == pytest.approx(0.985 * np.sin(np.radians(-30.25)), abs=2e-3)

# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------


def test_unit_counts_of_the_cells():
    counts = steady.unit_counts(steady.read_cells(steady.MOS_SECTIONS))
    assert counts == COUNTS


def test_twin_by_area():
    # the twin's node-1 and node-2 units are MIM of the MOS unit's capacitance
    twin = steady.mim_values(steady.read_cells(steady.MIM_SECTIONS))
    assert twin["CIN"] == 74
    assert twin["C1"] / twin["K12"] == pytest.approx(236 / 31, rel=1e-12)
    assert 0.2 < twin["CIN"] / twin["C1"] * 236 / 74 < 0.22


def test_committed_file_is_current():
    assert steady.main(["--check"]) == 0


def test_second_mos_size_fails():
    text = MOS_LINE + "\nxk12 SK12 GK12 SK12 VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=31\n"
    with pytest.raises(LpfError, match="one MOS unit size"):
        steady.unit_counts(text)


def test_missing_capacitor_fails():
    with pytest.raises(LpfError, match="no instance"):
        steady.unit_counts(MOS_LINE)


def test_garbled_count_fails():
    with pytest.raises(LpfError, match="not a plain number"):
        steady.unit_counts(MOS_LINE.replace("m=236", "m=2x6"))


@pytest.mark.parametrize("freq", [0.0, 64e3, 70e3])
def test_tone_out_of_range_fails(freq):
    with pytest.raises(LpfError, match="outside"):
        steady.start_state(COUNTS, freq)
