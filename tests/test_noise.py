# ------------------------------------------------------------------
# test_noise.py   ladder transfers and in-band noise estimate
# ------------------------------------------------------------------

import numpy as np
import pytest

from lpf import LpfError, noise
from lpf.wave import Wave

PF = 1e-12
TABLE = {"CIN": 7.6,  "C1": 114.9, "D1": 16.7, "K12": 15.3, "C2": 116.9,
         "K21": 18.4, "K23": 14.6, "C3": 20.6, "D3": 3.0,   "K32": 3.5}
CAPS = {name: value * PF for name, value in TABLE.items()}
KT_27C = noise.BOLTZMANN * 300.15


def flat_ota(density, f_cl, stop=1e9):
    # flat junction noise through a one-pole closed loop, alike in both phases
    freq = np.geomspace(10.0, stop, 3000)
    psd = density / (1 + (freq / f_cl) ** 2)
    return noise.OtaNoise(freq, {"transfer": psd, "hold": psd.copy()})


def named_plates(caps, stray=0.0, held=0.0):
    plate = noise.Plate
    return {1: [plate("bcin", caps["CIN"] + stray, held), plate("sd1", caps["D1"] + stray, held),
                plate("sk21", caps["K21"] + stray, held)],
            2: [plate("sk12", caps["K12"] + stray, held), plate("bk32", caps["K32"] + stray, held)],
            3: [plate("sk23", caps["K23"] + stray, held), plate("bd3", caps["D3"] + stray, held)]}


ACROSS = {1: CAPS["D1"], 3: CAPS["D3"]}

# ------------------------------------------------------------------
# Transfers
# ------------------------------------------------------------------


def test_input_gain():
    gain_db = 20 * np.log10(np.abs(noise.input_transfer(CAPS, [1e3, 8e3])))
    assert gain_db[0] == pytest.approx(-0.12, abs=0.01)
    assert gain_db[0] - gain_db[1] == pytest.approx(19.5, abs=0.1)


def test_junction_charge_reaches_output():
    # a charge on junction 1 acts like an input voltage of q / CIN
    freq = np.array([1e3, 3e3])
    from_input = noise.input_transfer(CAPS, freq) / CAPS["CIN"]
    from_charge = noise.source_transfers(CAPS, {1: 0, 2: 0, 3: 0}, {1: 0, 2: 0, 3: 0}, freq)["q1"]
    assert np.abs(from_charge) == pytest.approx(np.abs(from_input), rel=1e-12)


def test_dc_charge_gains():
    # near DC the integrating capacitors drop out and the dampings set the gains
    c = CAPS
    expected = {1: 1 / (c["D1"] * c["K32"] / c["K12"] + c["K21"] * c["D3"] / c["K23"]),
                2: 1 / (c["K32"] + c["K12"] * c["K21"] * c["D3"] / (c["D1"] * c["K23"])),
                3: 1 / (c["D3"] + c["K23"] * c["K32"] * c["D1"] / (c["K12"] * c["K21"]))}
    zero = {1: 0, 2: 0, 3: 0}
    transfers = noise.source_transfers(CAPS, zero, zero, [1e-3])
    for junction, gain in expected.items():
        assert abs(transfers[f"q{junction}"][0]) == pytest.approx(gain, rel=1e-4)


def test_offset_responses_by_hand():
    # the ladder's DC balance with one junction offset, worked by hand; the
    # damping capacitor's gate follows the OTA's own output
    c = CAPS
    den = c["D1"] * c["K32"] / c["K12"] + c["K21"] * c["D3"] / c["K23"]
    loop = c["K23"] * c["K32"] * c["D1"] / (c["K12"] * c["K21"])
    s1, s2, s3 = c["CIN"] + c["K21"], c["K12"] + c["K32"], c["K23"]
    found = noise.offset_responses(CAPS, named_plates(CAPS), ACROSS)
    assert found[1] == pytest.approx((s1 + c["D1"]) / den, rel=1e-9)
    assert found[2] == pytest.approx(s2 * c["D1"] / (c["K12"] * den), rel=1e-9)
    assert found[3] == pytest.approx((s3 + c["D3"]) / (c["D3"] + loop), rel=1e-9)


def test_stray_counts_at_dc_wherever_it_goes():
    # 1 pF more on every plate moves each DC response alike, whether it goes to
    # a quiet node or to the junction itself
    base = noise.offset_responses(CAPS, named_plates(CAPS), ACROSS)
    quiet = noise.offset_responses(CAPS, named_plates(CAPS, stray=PF), ACROSS)
    own = noise.offset_responses(CAPS, named_plates(CAPS, stray=PF, held=PF), ACROSS)
    for index in (1, 2, 3):
        assert quiet[index] > base[index]
        assert own[index] == pytest.approx(quiet[index], rel=1e-9)


def test_worst_offset_error_both_orders():
    runs = {1: 8.0, 2: 4.0, 3: 4.0}
    assert noise.worst_error_pct({1: 8.16, 2: 4.2, 3: 4.0}, runs) == pytest.approx(5.0)
    assert noise.worst_error_pct({1: 8.4, 2: 4.08, 3: 4.0}, runs) == pytest.approx(5.0)
    assert noise.worst_error_pct({1: 8.0, 2: 4.0, 3: 3.6}, runs) == pytest.approx(10.0)
    with pytest.raises(LpfError, match="OTA 3"):
        noise.worst_error_pct({1: 8.16, 2: 4.2, 3: 4.0}, {1: 8.0, 2: 4.0})

# ------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------


def test_ktc_takes_the_whole_plate():
    plates = [noise.Plate("a", 3 * PF, 1 * PF), noise.Plate("b", 2 * PF, 0.0)]
    assert noise.sampled_charge(plates, 27.0) == pytest.approx(2 * KT_27C * 5 * PF, rel=1e-12)
    assert noise.switched_capacitance(plates, 0.5 * PF) == pytest.approx(3.5 * PF, rel=1e-12)
    assert noise.held_capacitance(plates) == pytest.approx(1 * PF, rel=1e-12)


def test_ktc_single_capacitor():
    # kT/C sampled on 1 pF, 2kT C a period, white over 0 to 64 kHz, read through 1/C
    cap = 1 * PF
    variance = noise.sampled_charge([noise.Plate("a", cap, 0.0)], 27.0)
    power = noise.band_integral(noise.white_psd(variance) / cap ** 2 * np.ones_like(noise.BAND_HZ))
    assert power == pytest.approx(2 * KT_27C / cap * 2 * 3100 / 128e3, rel=1e-9)


def test_flat_ota_folded():
    density, f_cl = 1e-16, 1e6
    ota = flat_ota(density, f_cl)
    folded = density * f_cl * (np.arctan(1e9 / f_cl) - np.arctan(64e3 / f_cl))
    assert noise.folded_variance(ota, "transfer") == pytest.approx(folded, rel=1e-3)


def test_unsettled_junction_noise_fails():
    # a junction still at its peak at the end of the sweep
    freq = np.geomspace(10.0, 1e8, 1000)
    psd = 1e-16 * (1 + (freq / 1e7) ** 2)
    ota = noise.OtaNoise(freq, {"transfer": psd, "hold": psd})
    with pytest.raises(LpfError, match="cut off"):
        noise.folded_variance(ota, "transfer")


def test_missing_phase_fails():
    ota = flat_ota(1e-16, 1e6)
    del ota.junction["hold"]
    with pytest.raises(LpfError, match="hold phase"):
        noise.folded_variance(ota, "hold")


def test_junction_peak_counts():
    # a resonance above the crossover adds its whole area to the folded part
    smooth = flat_ota(1e-16, 1e6)
    peaked = flat_ota(1e-16, 1e6)
    bump = 50 * np.exp(-np.log(peaked.freq / 6e6) ** 2 / 0.01)
    peaked.junction["transfer"] = peaked.junction["transfer"] * (1 + bump)

    fine = np.geomspace(64e3, 1e9, 200001)
    added = np.trapezoid(1e-16 / (1 + (fine / 1e6) ** 2)
                         * 50 * np.exp(-np.log(fine / 6e6) ** 2 / 0.01), fine)
    extra = noise.folded_variance(peaked, "transfer") - noise.folded_variance(smooth, "transfer")
    assert extra == pytest.approx(added, rel=1e-2)

# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------


def test_budget_adds_up():
    otas = {index: flat_ota(1e-16, 5e6) for index in (1, 2, 3)}
    budget = noise.estimate(CAPS, named_plates(CAPS), ACROSS, 27.0, otas)
    assert set(budget.parts) == {f"{kind}{index}{part}" for index in (1, 2, 3)
                                 for kind, part in (("ktc", ""), ("ota", "_inband"),
                                                    ("ota", "_folded"))}
    assert budget.total == pytest.approx(sum(budget.parts.values()), rel=1e-12)
    assert budget.dr_db == pytest.approx(20 * np.log10(0.5 / np.sqrt(2 * budget.total)))


def test_plate_stray_lowers_range():
    # 1 pF more on a junction-1 plate raises both its kT/C and its OTA charge
    otas = {index: flat_ota(1e-16, 5e6) for index in (1, 2, 3)}
    plates = named_plates(CAPS)
    base = noise.estimate(CAPS, plates, ACROSS, 27.0, otas)
    plates[1][0] = noise.Plate("bcin", CAPS["CIN"] + PF, 0.0)
    more = noise.estimate(CAPS, plates, ACROSS, 27.0, otas)
    assert more.parts["ktc1"] / base.parts["ktc1"] == pytest.approx(
        (CAPS["CIN"] + CAPS["D1"] + CAPS["K21"] + PF) / (CAPS["CIN"] + CAPS["D1"] + CAPS["K21"]),
        rel=1e-9)
    assert more.dr_db < base.dr_db
    assert more.parts["ktc2"] == pytest.approx(base.parts["ktc2"], rel=1e-12)


def test_budget_needs_every_ota():
    with pytest.raises(LpfError, match="missing OTA noise"):
        noise.estimate(CAPS, named_plates(CAPS), ACROSS, 27.0, {1: flat_ota(1e-16, 5e6)})


def test_plate_with_more_to_its_junction_than_in_all_fails():
    plates = named_plates(CAPS)
    plates[2][0] = noise.Plate("sk12", PF, 2 * PF)
    with pytest.raises(LpfError, match="sk12"):
        noise.offset_responses(CAPS, plates, ACROSS)

# ------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------


def summary(values):
    freq = np.array([1e3, 1e4])
    columns = {"frequency": freq}
    for name, value in values.items():
        columns[name] = np.full_like(freq, value)
    columns["onoise_spectrum"] = np.full_like(freq, np.sqrt(sum(v ** 2 for v in values.values())))
    return Wave("summary", columns)


def test_owned_devices_add_in_power():
    wave = summary({"onoise.m.xint1.x2.msky130_fd_pr__pfet_01v8_lvt": 3e-9,
                    "onoise.m.xint1.x21.msky130_fd_pr__nfet_01v8": 4e-9,
                    "onoise_r.xint1.xota.xrdegl.rbody": 12e-9,
                    "onoise_rvg": 5e-9})
    wave["onoise.m.xint1.x2.msky130_fd_pr__pfet_01v8_lvt.id"] = np.full(2, 2e-9)
    wave["onoise_r.xint1.xota.xrdegl.rbody_thermal"] = np.full(2, 12e-9)
    owned = noise.owned_psd(wave, ["xint1.x2", "xint1.xota.xrdegl"])
    assert owned == pytest.approx(np.full(2, 9e-18 + 144e-18), rel=1e-12)


def test_device_noise_that_misses_the_total_fails():
    wave = summary({"onoise.m.xint1.x2.msky130_fd_pr__pfet_01v8_lvt": 3e-9})
    wave["onoise_spectrum"] = wave["onoise_spectrum"] * 2
    with pytest.raises(LpfError, match="add up"):
        noise.owned_psd(wave, ["xint1.x2"])


def test_no_owned_device_fails():
    wave = summary({"onoise.m.xint2.x2.msky130_fd_pr__pfet_01v8_lvt": 3e-9})
    with pytest.raises(LpfError, match="no noise from"):
        noise.owned_psd(wave, ["xint1.x2"])


def test_device_path():
    assert noise.device_path("onoise.m.xint1.x2.msky130_fd_pr__nfet_01v8") == \
        "xint1.x2.msky130_fd_pr__nfet_01v8"
    assert noise.device_path("onoise_r.xa.xr.rbody") == "xa.xr.rbody"
    assert noise.device_path("onoise_rbias") == "rbias"
    with pytest.raises(LpfError):
        noise.device_path("onoise")

# ------------------------------------------------------------------
# Netlist capacitors
# ------------------------------------------------------------------

NETLIST = """\
.subckt lpf_core in out vvg vdd vss
* integrator 1
xcin in j1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=74 m=74
xc1 v1 j1 vvg vss sky130_fd_pr__nfet_01v8 w = 8 l = 8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=236 m=236
xd1 v1 j1 vvg vss sky130_fd_pr__nfet_01v8 m=34 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk21 v2 j1 vvg vss sky130_fd_pr__nfet_01v8 l=8 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=38
xs1 in a vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota1 j1 vvg v1 vdd vss lpf_ota
* integrator 2
xc2 v2 j2 vvg vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=240
xk12 v1 j2 vvg vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=31
xk32 out j2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=34
* integrator 3
xc3 out j3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=202
xk23 v2 j3 vvg vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
+ m=30
xd3 out j3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=29 ; damping
.ends
"""
UNITS = {("sky130_fd_pr__nfet_01v8", 8.0, 8.0):    0.487 * PF,
         ("sky130_fd_pr__cap_mim_m3_1", 7.0, 7.0): 0.102 * PF}


def test_read_devices():
    devices = noise.read_devices(NETLIST)
    assert devices["xc1"] == noise.Device("sky130_fd_pr__nfet_01v8", 8.0, 8.0, 236)
    assert devices["xd1"].m == 34
    assert devices["xk23"].m == 30
    assert devices["xd3"] == noise.Device("sky130_fd_pr__cap_mim_m3_1", 7.0, 7.0, 29)
    assert "xota1" not in devices

    caps = noise.capacitor_values(devices, UNITS)
    assert caps["C1"] == pytest.approx(236 * 0.487 * PF)
    assert caps["CIN"] == pytest.approx(74 * 0.102 * PF)


def test_missing_instance_fails():
    netlist = NETLIST.replace("xk32 ", "xk33 ")
    with pytest.raises(LpfError, match="no instance xk32"):
        noise.capacitor_values(noise.read_devices(netlist), UNITS)


def test_unknown_unit_fails():
    netlist = NETLIST.replace("xc2 v2 j2 vvg vss sky130_fd_pr__nfet_01v8 w=8 l=8",
                              "xc2 v2 j2 vvg vss sky130_fd_pr__nfet_01v8 w=6 l=8")
    with pytest.raises(LpfError, match="xc2: no unit capacitance"):
        noise.capacitor_values(noise.read_devices(netlist), UNITS)
