# ------------------------------------------------------------------
# test_model.py   ladder model against the linear ladder
# ------------------------------------------------------------------

import re
import subprocess

import numpy as np
import pytest

from lpf import LpfError, model
from lpf.noise import CLOCK_HZ, input_transfer

IDEAL     = dict(model.PARAMETERS)
TOLERANCE = 0.002
TONES     = [(1e3, 0.507, 320, 128), (8e3, 0.507, 320, 128)]
UNIT_CV   = {"MOS_C1": 0.2 * 486e-15, "MOS_C2": 0.1 * 486e-15, "MOS_C3": 0.05 * 486e-15}
MOS_UNITS = {"C1": "N_C1", "D1": "N_D1", "K12": "N_K12", "C2": "N_C2", "K21": "N_K21",
             "K23": "N_K23"}
MIM_CAPS  = {"CIN": "C_CIN", "C3": "C_C3", "D3": "C_D3", "K32": "C_K32"}

# ------------------------------------------------------------------
# Linear ladder
# ------------------------------------------------------------------


def ladder_caps(params):
    caps = {name: params[count] * params["MOS_C0"] for name, count in MOS_UNITS.items()}
    caps.update({name: params[value] for name, value in MIM_CAPS.items()})
    return caps


def ladder_db(params, freq):
    return 20 * np.log10(abs(input_transfer(ladder_caps(params), freq)))


def finite_gain_db(caps, freq, gain):
    """Gain of the ladder stepped once a period, each junction at -1/gain of
    its output's excursion, with the rows of the charge equations."""
    c = caps
    a = 1 / gain
    delay = np.exp(-2j * np.pi * freq / CLOCK_HZ)
    matrix = np.array([
        [c["C1"] + c["D1"] + (c["C1"] + c["D1"] + c["K21"] + c["CIN"]) * a
         - c["C1"] * (1 + a) * delay, c["K21"], 0],
        [-c["K12"] * delay, c["C2"] + (c["C2"] + c["K12"] + c["K32"]) * a
         - c["C2"] * (1 + a) * delay, c["K32"] * delay],
        [0, -c["K23"], c["C3"] + c["D3"] + (c["C3"] + c["D3"] + c["K23"]) * a
         - c["C3"] * (1 + a) * delay]])
    return 20 * np.log10(abs(np.linalg.solve(matrix, [c["CIN"], 0, 0])[2]))


def model_db(folder, params, plan=TONES):
    return [model.tone_gain_thd(record) for record in model.run(folder, params, plan)]


def test_finite_gain_ladder_reduces_to_the_ideal():
    caps = ladder_caps(IDEAL)
    for freq in (1e3, 8e3):
        assert finite_gain_db(caps, freq, 1e15) == pytest.approx(ladder_db(IDEAL, freq), abs=1e-9)

# ------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------


def test_ideal_gain_matches_linear_ladder(tmp_path):
    figures = model_db(tmp_path, IDEAL)
    for (freq, *_), (gain_db, thd_db) in zip(TONES, figures):
        assert gain_db == pytest.approx(ladder_db(IDEAL, freq), abs=TOLERANCE)
        assert thd_db < -150


@pytest.mark.parametrize("count", list(MOS_UNITS.values()))
def test_doubled_count_moves_gain(tmp_path, count):
    doubled = model.updated(IDEAL, {count: 2 * IDEAL[count]})
    figures = model_db(tmp_path, doubled)
    for (freq, *_), (gain_db, _) in zip(TONES, figures):
        assert gain_db == pytest.approx(ladder_db(doubled, freq), abs=TOLERANCE)
        assert abs(gain_db - ladder_db(IDEAL, freq)) > TOLERANCE


def test_charge_mirror_cancels_unit_cv(tmp_path):
    (gain_db, thd_db), = model_db(tmp_path, model.updated(IDEAL, UNIT_CV), TONES[:1])
    assert gain_db == pytest.approx(ladder_db(IDEAL, 1e3), abs=TOLERANCE)
    assert thd_db < -100


# Wiring in parallel with one capacitor's units gives it a linear share that
# its mirror partners lack; an equal share on every MOS capacitor cancels again.
def linear_share(share, names):
    return {f"CL_{name}": share * IDEAL[MOS_UNITS[name]] * IDEAL["MOS_C0"] for name in names}


def test_linear_share_breaks_the_mirror(tmp_path):
    one = model.updated(IDEAL, {**UNIT_CV, **linear_share(0.01, ["C1"])})
    every = model.updated(IDEAL, {**UNIT_CV, **linear_share(0.01, MOS_UNITS)})
    (_, thd_one_db), = model_db(tmp_path / "one", one, TONES[:1])
    (_, thd_every_db), = model_db(tmp_path / "every", every, TONES[:1])
    assert thd_one_db > -100
    assert thd_every_db < -100


def test_linear_share_adds_capacitance(tmp_path):
    shared = model.updated(IDEAL, linear_share(0.5, ["C1"]))
    caps = ladder_caps(IDEAL)
    caps["C1"] *= 1.5
    expected = 20 * np.log10(abs(input_transfer(caps, 1e3)))
    (gain_db, _), = model_db(tmp_path, shared, TONES[:1])
    assert gain_db == pytest.approx(expected, abs=TOLERANCE)
    assert abs(gain_db - ladder_db(IDEAL, 1e3)) > TOLERANCE


# A slow tail on one OTA's falling steps leaves a residue that follows the
# direction of the step, so the THD rises; an equal tail both ways is linear.
def test_tail_by_direction(tmp_path):
    settling = {"OTA3_FU": 2e6, "OTA3_SR_RISE": 1e12, "OTA3_SR_FALL": 1e12}
    both = model.updated(IDEAL, {**settling, "OTA3_TAIL_RISE": 0.6e-6, "OTA3_TAIL_FALL": 0.6e-6})
    falling = model.updated(IDEAL, {**settling, "OTA3_TAIL_FALL": 0.6e-6})
    (_, thd_both_db), = model_db(tmp_path / "both", both, TONES[:1])
    (_, thd_falling_db), = model_db(tmp_path / "falling", falling, TONES[:1])
    assert thd_both_db < -120
    assert thd_falling_db > thd_both_db + 20


def test_finite_gain_lowers_gain(tmp_path):
    # From -2 V to 12 V the levels sit far off mid-range, where GAIN_MID must
    # restore GAIN, and the transfer is close to linear over the swing.
    gain = {f"OTA{k}_GAIN": 1e3 for k in model.OTAS}
    offset = {**gain, **{f"OTA{k}_VMIN": -2.0 for k in model.OTAS},
              **{f"OTA{k}_VMAX": 12.0 for k in model.OTAS}}
    expected = finite_gain_db(ladder_caps(IDEAL), 1e3, 1e3)
    drop = expected - ladder_db(IDEAL, 1e3)
    assert -0.08 < drop < -0.02

    (offset_db, _), = model_db(tmp_path / "offset", model.updated(IDEAL, offset), TONES[:1])
    assert offset_db == pytest.approx(expected, abs=TOLERANCE)

    (gain_db, _), = model_db(tmp_path / "range", model.updated(IDEAL, gain), TONES[:1])
    assert 0.5 * drop > gain_db - ladder_db(IDEAL, 1e3) > 2 * drop

# ------------------------------------------------------------------
# Physical relations
# ------------------------------------------------------------------

PROBE = {"MOS_C0": 500e-15, "MOS_C1": 3e-14, "MOS_C2": -2e-14, "MOS_C3": 5e-15,
         "OTA1_GAIN": 2000.0, "OTA1_OFFSET": 1.5e-3, "OTA1_VMIN": 0.25, "OTA1_VMAX": 1.56,
         "OTA2_FU": 1e7, "OTA2_SR_RISE": 2e6, "OTA2_SR_FALL": 5e5, "CP_J2": 100e-15,
         "TG_GN": 2e-5, "TG_VN": 0.6, "TG_GP": 8e-6, "TG_VP": 0.5}

CALLS = {"charge_low":   "unit_charge(0.9)",
         "charge_high":  "unit_charge(1.6)",
         "cap_low":      "unit_capacitance(0.9)",
         "cap_high":     "unit_capacitance(1.6)",
         "junction_low": "static_junction(1, 0.5)",
         "junction_mid": "static_junction(1, 1.5)",
         "level_below":  "static_junction(1, 1.37 - 1e-4)",
         "level_above":  "static_junction(1, 1.37 + 1e-4)",
         "rise_linear":  "settle(2, 0.5, 0.6, 1e-6)",
         "fall_linear":  "settle(2, 0.6, 0.5, 1e-6)",
         "rise_slew":    "settle(2, 0.5, 1.5, 2e-7)",
         "fall_slew":    "settle(2, 1.5, 0.5, 2e-7)",
         "fall_only":    "settle(2, 1.5, -1.0, 1e-7)",
         "sampled":      "sampled_top(1.3)",
         "tau_run":      "tau_run[2]",
         "tau_hold":     "tau_hold[2]"}


@pytest.fixture(scope="module")
def probed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    overrides = ", ".join(f".{name}({value!r})" for name, value in PROBE.items())
    lines = "\n".join(f'        $display("{name} %.17e", dut.{call});' for name, call in CALLS.items())
    (folder / "probe.sv").write_text(
        "// generated by tests/test_model.py\n"
        "module probe;\n"
        "    logic clk = 0, rst_n = 1, valid;\n"
        "    real vin = 0.9, vout;\n"
        f"    lpf_model #({overrides}) dut (.clk(clk), .rst_n(rst_n), .vin(vin), .vout(vout),\n"
        "                                  .valid(valid));\n"
        f"    initial begin\n        #1;\n{lines}\n    end\n"
        "endmodule\n")
    binary = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(folder / "probe.sv"),
                    str(model.MODEL_SOURCE)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    values = dict(line.split() for line in result.stdout.splitlines() if len(line.split()) == 2)
    assert set(values) == set(CALLS)
    return {name: float(value) for name, value in values.items()}


def unit_charge(x):
    d = x - 1.17
    return sum(PROBE[f"MOS_C{k}"] * d ** (k + 1) / (k + 1) for k in range(4))


def test_unit_charge_and_capacitance(probed):
    for name, x in (("low", 0.9), ("high", 1.6)):
        d = x - 1.17
        assert probed[f"charge_{name}"] == pytest.approx(unit_charge(x), rel=1e-12, abs=0)
        capacitance = sum(PROBE[f"MOS_C{k}"] * d ** k for k in range(4))
        assert probed[f"cap_{name}"] == pytest.approx(capacitance, rel=1e-12, abs=0)


def test_ota_static_transfer(probed):
    middle, half = (1.56 + 0.25) / 2, (1.56 - 0.25) / 2
    gain_mid = 2000 / (1 - ((1.37 - middle) / half) ** 2)
    for name, v in (("low", 0.5), ("mid", 1.5)):
        expected = 0.2 - 1.5e-3 - half / gain_mid * np.arctanh((v - middle) / half)
        assert probed[f"junction_{name}"] == pytest.approx(expected, abs=1e-12)
    assert probed["junction_low"] > probed["junction_mid"]

    # small-signal gain at the output level
    slope = 2e-4 / (probed["level_below"] - probed["level_above"])
    assert slope == pytest.approx(2000, rel=1e-4)


def test_settling_and_slew(probed):
    t_on = IDEAL["T_ON"]
    # 0.1 V over 1 us is within both slew rates
    assert probed["rise_linear"] == pytest.approx(0.6 - 0.1 * np.exp(-t_on / 1e-6), abs=1e-12)
    assert probed["fall_linear"] == pytest.approx(0.5 + 0.1 * np.exp(-t_on / 1e-6), abs=1e-12)

    # 1 V over 0.2 us slews first, rising at 2 V/us and falling at 0.5 V/us
    for name, start, rate, sign in (("rise_slew", 0.5, 2e6, 1), ("fall_slew", 1.5, 5e5, -1)):
        slewing = 1.0 / rate - 2e-7
        expected = start + sign * (1.0 - rate * 2e-7 * np.exp(-(t_on - slewing) / 2e-7))
        assert probed[name] == pytest.approx(expected, abs=1e-12)
    assert probed["fall_slew"] - 0.5 > 1.5 - probed["rise_slew"] > 0

    # 2.5 V at 0.5 V/us does not finish within T_ON
    assert probed["fall_only"] == pytest.approx(1.5 - 5e5 * t_on, abs=1e-12)


def test_sampling_and_time_constants(probed):
    def resistance(v):
        return 1 / (2e-5 * max(1.8 - 0.6 - v, 0) + 8e-6 * max(v - 0.5, 0))

    cin = IDEAL["C_CIN"]
    tau = (600 + resistance(1.3) + resistance(0.2)) * cin
    assert probed["sampled"] == pytest.approx(1.3 - 0.4 * np.exp(-IDEAL["T_ON"] / tau), abs=1e-12)

    unit = 500e-15
    feedback, switched = 240 * unit, 31 * unit + IDEAL["C_K32"]
    run = (feedback + switched + 100e-15) / (2 * np.pi * feedback * 1e7) \
        + 2 * resistance(0.2) * switched
    hold = (feedback + 100e-15) / (2 * np.pi * feedback * 1e7)
    assert probed["tau_run"] == pytest.approx(run, rel=1e-12, abs=0)
    assert probed["tau_hold"] == pytest.approx(hold, rel=1e-12, abs=0)

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------


def test_ideal_figures(tmp_path):
    grid = ladder_db(IDEAL, model.RIPPLE_HZ)
    ripple = (model.refined(grid, np.argmax(grid)) - model.refined(grid, np.argmin(grid)))
    figures = model.figures(tmp_path, IDEAL)
    assert figures["gain_db"] == pytest.approx(ladder_db(IDEAL, 1e3), abs=TOLERANCE)
    assert figures["ripple_db"] == pytest.approx(ripple, abs=TOLERANCE)
    assert figures["atten_8k_db"] == pytest.approx(ladder_db(IDEAL, 1e3) - ladder_db(IDEAL, 8e3),
                                                   abs=TOLERANCE)
    assert figures["thd_db"] < -150


@pytest.mark.parametrize("sign", [1, -1])
def test_refined_extreme(sign):
    # parabola with its vertex 0.3 of a step past grid point 2
    grid = sign * (1.0 - (np.arange(5) - 2.3) ** 2)
    assert model.refined(grid, 2) == pytest.approx(sign * 1.0, abs=1e-12)
    assert model.refined(grid, 0) == grid[0]
    assert model.refined(grid, 4) == grid[4]


def test_distortion_shares_isolate_groups(tmp_path):
    params = model.updated(IDEAL, {**UNIT_CV, **{f"OTA{k}_GAIN": 1e3 for k in model.OTAS}})
    shares = model.distortion_shares(tmp_path, params)
    assert set(shares) == {"ota_gain", "ota_settling", "switches", "mos_cv", "all"}
    assert -90 < shares["ota_gain"] < -60
    assert -90 < shares["all"] < -60
    for group in ("ota_settling", "switches", "mos_cv"):
        assert shares[group] < -150

# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------


def test_parameter_round_trip(tmp_path):
    params = model.updated(IDEAL, {"MOS_C1": 1.25e-14, "OTA2_GAIN": 3162.5, "TG_VN": 0.71})
    model.write_parameters(tmp_path / "params.svh", params)
    assert model.read_parameters(tmp_path / "params.svh") == params


def test_missing_parameter_fails(tmp_path):
    params = dict(IDEAL)
    del params["N_K23"]
    with pytest.raises(LpfError, match="missing parameters: N_K23"):
        model.write_parameters(tmp_path / "params.svh", params)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(LpfError, match="unknown parameters: N_K33"):
        model.write_parameters(tmp_path / "params.svh", {**IDEAL, "N_K33": 30.0})
    with pytest.raises(LpfError, match="unknown"):
        model.updated(IDEAL, {"N_K33": 30.0})


@pytest.mark.parametrize("line", ["localparam real VDD = 1.8",
                                  "localparam real VDD = 1.8.1;",
                                  "localparam real VDD = nan;",
                                  "localparam VDD = 1.8;",
                                  "VDD = 1.8;"])
def test_garbled_parameter_file_fails(tmp_path, line):
    path = tmp_path / "params.svh"
    model.write_parameters(path, IDEAL)
    text = re.sub(r"localparam real VDD .*", line, path.read_text())
    path.write_text(text)
    with pytest.raises(LpfError):
        model.read_parameters(path)


def test_names_match_the_model():
    source = model.MODEL_SOURCE.read_text()
    bench = model.BENCH_SOURCE.read_text()
    assert re.findall(r"parameter real (\w+)", source) == list(model.PARAMETERS)
    assert re.findall(r"\.(\w+)\s*\((\w+)\)", bench)[:len(model.PARAMETERS)] == \
        [(name, name) for name in model.PARAMETERS]

# ------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compiled")
    model.run(folder, IDEAL, [(1e3, 0.507, 1, 2)])
    return folder


def test_missing_iverilog_output(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", [tmp_path / "absent.sv"])
    with pytest.raises(LpfError, match="iverilog"):
        model.run(tmp_path, IDEAL, TONES[:1])


def test_missing_model_output(tmp_path):
    with pytest.raises(LpfError, match="no model output"):
        model.read_records(tmp_path / "tones.txt", TONES)


def test_short_record_fails(compiled):
    plan = [(1e3, 0.507, 1, 3)]
    with pytest.raises(LpfError, match="2 samples, 3 expected"):
        model.read_records(compiled / model.OUT_NAME, plan)


@pytest.mark.parametrize("plan", [None, "1000.0 0.507 10\n", "1000.0 0.507 10 4.5\n", "\n"])
def test_bad_plan_stops_the_bench(compiled, plan):
    path = compiled / "bad_plan.txt"
    path.unlink(missing_ok=True)
    if plan is not None:
        path.write_text(plan)
    result = subprocess.run(["vvp", "-n", str(compiled / model.BINARY_NAME), f"+plan={path}",
                             f"+out={compiled / 'bad.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0


def test_command_line(tmp_path, monkeypatch, capsys):
    path = tmp_path / "params.svh"
    model.write_parameters(path, IDEAL)
    monkeypatch.setattr(model, "figures", lambda folder, params: {"gain_db": -0.12962})
    assert model.main([str(path), "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split() == ["gain_db", "=", "-0.1296"]

    path.write_text(path.read_text().replace("localparam real VCM", "localparam real VCX"))
    assert model.main([str(path)]) == 1
