# ------------------------------------------------------------------
# test_budget.py   noise, distortion and gain-error budgets
# ------------------------------------------------------------------

import re
import shutil
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from lpf import LpfError, budget, noise
from lpf.wave import read_wave

CASE    = Path(__file__).resolve().parent / "cases" / "budget"
KT_27C  = noise.BOLTZMANN * 300.15
DB_PER  = 20 / np.log(10)
UNITS   = {budget.MOS_UNIT: 500e-15, budget.MIM_UNIT: 100e-15}
SHARES  = {"ota_gain": -92.0, "ota_settling": -84.5, "switches": -88.0,
           "mos_cv": -101.0, "all": -83.1}

# The case's vout_noise.txt holds flat densities, 1.21e-12 V^2/Hz in all over
# 300 Hz to 3.4 kHz, so the in-band noise is 61.25 uV and the range 75.23 dB.
CASE_DR_DB = 75.23
CASE_UV    = np.sqrt(1.21e-12 * 3100) * 1e6

# ------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "NETWORKS", [str(CASE / "ladder.spice")])
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


@pytest.fixture
def noise_folder(run):
    return run / "spec" / "noise" / "tt"


def stand_in(monkeypatch, shares):
    def read_parameters(path):
        if not Path(path).is_file():
            raise LpfError(f"{path}: no such file")
        return {"OTA1_GAIN": 3.0e4}

    def distortion_shares(folder, params):
        assert Path(folder).is_dir() and params == {"OTA1_GAIN": 3.0e4}
        return dict(shares)

    model = types.SimpleNamespace(read_parameters=read_parameters,
                                  distortion_shares=distortion_shares)
    monkeypatch.setitem(sys.modules, "lpf.model", model)


def case_caps():
    return noise.capacitor_values(budget.ladder_devices(), UNITS)


def replace_line(path, start, line):
    lines = [line if text.startswith(start) else text for text in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def table_rows(text):
    rows, inside = [], False
    for line in text.splitlines():
        if line.startswith("--"):
            inside = True
        elif not line.strip():
            inside = False
        elif inside:
            rows.append(line)
    return rows


def run_main(run, capsys, *extra):
    code = budget.main(["--run", str(run), *extra])
    out, err = capsys.readouterr()
    return code, out, err

# ------------------------------------------------------------------
# Gain error
# ------------------------------------------------------------------


def test_cin_sensitivity(run):
    # the gain is proportional to CIN
    assert budget.sensitivity(case_caps(), "CIN") == pytest.approx(DB_PER, rel=1e-2)


def test_sensitivities_cancel(run):
    # scaling every capacitor together leaves the gain unchanged
    caps = case_caps()
    slopes = {name: budget.sensitivity(caps, name) for name in caps}
    assert sum(slopes.values()) == pytest.approx(0, abs=1e-4)
    assert slopes["D3"] < -1 and slopes["K32"] < -1


def test_mim_sigma():
    one = budget.mim_sigma(1, 7.0, 7.0)
    assert one == pytest.approx(0.0047 / 7.15, rel=1e-12)
    assert budget.mim_sigma(2, 7.0, 7.0) ** 2 == pytest.approx(one ** 2 / 2, rel=1e-12)
    assert budget.mim_sigma(1, 14.0, 7.0) < one


def test_gain_section(run, noise_folder):
    section = budget.gain_section(noise_folder)
    cin = section.arrays["CIN"]
    assert cin.units == 74
    assert cin.area_um2 == pytest.approx(74 * 7.15 ** 2)
    assert cin.share_db == pytest.approx(DB_PER * 0.0047 / np.sqrt(74 * 7.15 ** 2), rel=1e-2)
    squares = sum(share.share_db ** 2 for share in section.arrays.values())
    assert section.rss_db == pytest.approx(np.sqrt(squares), rel=1e-12)
    assert set(section.arrays) == {"CIN", "C3", "D3", "K32"}


def test_mos_array_fails(run, tmp_path, monkeypatch, noise_folder):
    text = (CASE / "ladder.spice").read_text()
    moved = text.replace("xd3   TD3  BD3  sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
                         "xd3   TD3  BD3  BD3 VSS sky130_fd_pr__nfet_01v8 w=8 l=8")
    assert moved != text
    (tmp_path / "ladder.spice").write_text(moved)
    monkeypatch.setattr(budget, "NETWORKS", [str(tmp_path / "ladder.spice")])
    with pytest.raises(LpfError, match="not a MIM array"):
        budget.gain_section(noise_folder)

# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------


def test_noise_section(run, noise_folder):
    section = budget.noise_section(noise_folder)
    assert section.dr_db == pytest.approx(CASE_DR_DB, abs=0.01)
    assert section.bench_dr_db == CASE_DR_DB
    assert len(section.sources) == 9
    assert np.sqrt(section.total) * 1e6 == pytest.approx(CASE_UV, rel=1e-9)
    assert section.sources[(1, "OTA 1 folded")] == pytest.approx(4e-13 * 3100, rel=1e-9)
    assert section.switched[2] == (18.0, 20.0)


def test_miller_cap(noise_folder):
    # two arrays of 100 MIM units of 100 fF
    assert budget.miller_cap(noise_folder / "cells.spice", UNITS) == pytest.approx(20e-12)


def test_miller_check(run, noise_folder):
    section = budget.noise_section(noise_folder)
    check = section.miller[2]
    assert check.c_miller == pytest.approx(20e-12)
    assert check.formula == pytest.approx(KT_27C / 20e-12, rel=1e-9)
    freq = np.array([64e3, 1e6, 1e7, 1e9])
    folded = np.trapezoid([1e-16, 1e-16, 1e-19, 1e-25], freq)
    assert check.folded == pytest.approx(folded, rel=1e-9)


def test_missing_temperature(run, capsys, monkeypatch, noise_folder):
    stand_in(monkeypatch, SHARES)
    (noise_folder / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    code, _, err = run_main(run, capsys)
    assert code == 1 and "expected one .temp line" in err


def test_spectra_add_each_ota(run, noise_folder):
    spectra = budget.noise_at_vout(noise_folder)
    assert list(spectra["freq"]) == [300.0, 1000.0, 3400.0, 64000.0]
    assert spectra["ktc"] == pytest.approx(np.full(4, 3.5e-13), rel=1e-9)
    assert spectra["ota1"] == pytest.approx(np.full(4, 4.3e-13), rel=1e-9)
    assert spectra["total"] == pytest.approx(np.full(4, 1.21e-12), rel=1e-9)


def test_spectra_whose_parts_miss_the_total_fail(run, noise_folder):
    path = noise_folder / "vout_noise.txt"
    path.write_text(path.read_text().replace("1.210000e-12", "2.420000e-12"))
    with pytest.raises(LpfError, match="do not add up"):
        budget.noise_at_vout(noise_folder)

# ------------------------------------------------------------------
# Largest share
# ------------------------------------------------------------------


def test_largest_both_orders():
    assert budget.largest({"CIN": 0.2, "K32": 0.5}) == "K32"
    assert budget.largest({"CIN": 0.5, "K32": 0.2}) == "CIN"
    assert budget.largest({"a": -90.0, "b": -80.0}) == "b"


@pytest.mark.parametrize("worst", ["switches", "mos_cv"])
def test_largest_distortion_share(run, capsys, monkeypatch, worst):
    # 'all' reads highest here, and never counts as a single share
    shares = dict(SHARES, switches=-88.0, mos_cv=-101.0)
    shares[worst] = -84.0
    stand_in(monkeypatch, shares)
    code, out, _ = run_main(run, capsys)
    assert code == 0
    assert f"Largest share: {worst} (" in out

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------


def test_prints_every_section(run, capsys, monkeypatch):
    stand_in(monkeypatch, SHARES)
    code, out, err = run_main(run, capsys)
    assert code == 0 and err == ""
    for title in ("1. Noise at VOUT", "2. Distortion at 1 kHz", "3. Gain error at 1 kHz"):
        assert title in out
    assert f"Bench dr_db:    {CASE_DR_DB:.2f} dB" in out
    assert re.search(r"(?m)^ota_settling +-84\.50 ", out)

    # every table row names its run
    rows = table_rows(out)
    assert len(rows) == 10 + 3 + 3 + 5 + 4
    assert all(line.endswith((f"{run} noise tt", f"{run} model tt")) for line in rows)


def test_missing_run_folder(tmp_path, capsys):
    code, out, err = run_main(tmp_path / "nothing", capsys)
    assert code == 1 and out == ""
    assert len(err.splitlines()) == 1 and "no such run folder" in err


def test_missing_corner(run, capsys, monkeypatch):
    stand_in(monkeypatch, SHARES)
    code, out, err = run_main(run, capsys, "--corner", "ff_hot")
    assert code == 1
    assert "1. Noise" not in out and "3. Gain" not in out
    assert "ff_hot: no such run folder" in err


def test_missing_density_file(run, capsys, monkeypatch, noise_folder):
    stand_in(monkeypatch, SHARES)
    (noise_folder / "vout_noise.txt").unlink()
    code, out, err = run_main(run, capsys)
    assert code == 1
    assert "1. Noise" not in out
    assert err.startswith("lpf.budget: noise: ") and "vout_noise.txt" in err


def test_garbled_dr_db(run, capsys, monkeypatch, noise_folder):
    stand_in(monkeypatch, SHARES)
    replace_line(noise_folder / "command.log", "dr_db", "dr_db = n/a")
    code, out, err = run_main(run, capsys)
    assert code == 1
    assert "1. Noise" not in out
    assert "dr_db = n/a is not a number" in err


def test_unparsed_command_log_line(run, capsys, monkeypatch, noise_folder):
    stand_in(monkeypatch, SHARES)
    log = noise_folder / "command.log"
    log.write_text(log.read_text() + "Warning: singular matrix\n")
    code, _, err = run_main(run, capsys)
    assert code == 1 and "not a 'name = value' line" in err


@pytest.mark.parametrize("dr_db", [CASE_DR_DB + 0.05, CASE_DR_DB - 0.05])
def test_dynamic_range_guard(run, capsys, monkeypatch, noise_folder, dr_db):
    stand_in(monkeypatch, SHARES)
    replace_line(noise_folder / "command.log", "dr_db", f"dr_db = {dr_db:.2f}")
    code, out, err = run_main(run, capsys)
    assert code == 1
    assert "1. Noise" not in out and "differs from dr_db" in err


def test_model_not_installed(run, capsys, monkeypatch):
    monkeypatch.setitem(sys.modules, "lpf.model", None)
    code, out, err = run_main(run, capsys)
    assert code == 1
    assert "2. Distortion" not in out and "1. Noise" in out
    assert err.strip() == err.strip().splitlines()[0]
    assert "lpf.model cannot be imported" in err


def test_model_run_missing(run, capsys, monkeypatch):
    stand_in(monkeypatch, SHARES)
    shutil.rmtree(run / "spec" / "model")
    code, out, err = run_main(run, capsys)
    assert code == 1
    assert "2. Distortion" not in out and "distortion:" in err


@pytest.mark.parametrize("change", [{"mos_cv": 0.0}, {"switches": float("nan")},
                                    {"all": None}])
def test_bad_shares_fail(run, capsys, monkeypatch, change):
    shares = dict(SHARES, **change)
    if shares["all"] is None:
        del shares["all"]
    stand_in(monkeypatch, shares)
    code, out, err = run_main(run, capsys)
    assert code == 1
    assert "2. Distortion" not in out and "distortion_shares returned" in err
