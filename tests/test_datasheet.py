# ------------------------------------------------------------------
# test_datasheet.py   datasheet tables, tags and records
# ------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from lpf import LpfError, datasheet, solver

REPO  = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "datasheet"
MARK  = datasheet.EXTRACTED_MARK


def lpf_config():
    return datasheet.load_config(REPO / "signoff" / "lpf.toml", REPO)


def mini_config():
    return datasheet.load_config(CASES / "signoff" / "mini.toml", CASES)


DECK = "* tone deck\n.option num_threads=1\n"


def write_run(folder, lines, extracted=(), deck=DECK):
    """values.csv from (row, where, value, unit), a cells.spice in every bench folder and the
    deck that a THD bench keeps there."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    text = "row,where,value,unit,netlist\n"
    for row, where, value, unit, bench, place in lines:
        text += f'{row},"{where}",{value},{unit},schematic\n'
        cells = spec / bench / place / "cells.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        marks = [MARK] if bench in extracted else []
        cells.write_text("\n".join([f"* The cells of bench {bench}"] + marks + ["* lpf_ota", ""]))
        if bench in datasheet.THD_DECKS:
            (cells.parent / datasheet.THD_DECKS[bench]).write_text(deck)
    (spec / "values.csv").write_text(text)
    return folder

# ------------------------------------------------------------------
# Netlist tags
# ------------------------------------------------------------------


def test_tags_from_cells_not_from_values_column():
    values = {value.row: value for value in datasheet.read_values(CASES / "run", lpf_config())}
    assert values["gain_1k"].tag == "extracted"
    assert values["ota_gain"].tag == "schematic"
    assert values["ripple"].tag == "model"
    assert values["gain_1k"].value == pytest.approx(0.0678)


def test_missing_cells_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "spec" / "tran" / "tt" / "cells.spice").unlink()
    with pytest.raises(LpfError, match="cells.spice is missing"):
        datasheet.read_values(run, lpf_config())


def test_garbled_value_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("91.19", "91.1.9"))
    with pytest.raises(LpfError, match="'91.1.9' is not a number"):
        datasheet.read_values(run, lpf_config())


@pytest.mark.parametrize("change", [("row,where", "name,where"),
                                    ("ota_gain,tt,91.19,dB", "ota_gain,tt,91.19,mV"),
                                    ("ota_gain,tt", "ota_gain,typical"),
                                    ("ota_gain,tt", "ota_gainx,tt")])
def test_garbled_lines_fail(tmp_path, change):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(LpfError):
        datasheet.read_values(run, lpf_config())


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(LpfError, match="no values file"):
        datasheet.read_values(tmp_path, lpf_config())


def test_places():
    assert datasheet.parse_where("ss_cold") == ("ss_cold", "nominal", ["ss_cold"])
    assert datasheet.parse_where("tt sample 7") == ("tt", "sample", ["tt_sample_7"])
    corner, kind, folders = datasheet.parse_where("tt, sigma of 3 samples")
    assert (corner, kind, folders) == ("tt", "sigma", ["tt_sample_1", "tt_sample_2", "tt_sample_3"])
    with pytest.raises(LpfError):
        datasheet.parse_where("tt sample")


def test_mixed_tags_in_a_statistic_fail(tmp_path):
    run = write_run(tmp_path / "run", [
        ("ota_offset_random", "tt, sigma of 2 samples", 0.7, "mV", "ota", "tt_sample_1")])
    (run / "spec" / "ota" / "tt_sample_2").mkdir()
    (run / "spec" / "ota" / "tt_sample_2" / "cells.spice").write_text(f"{MARK}\n")
    with pytest.raises(LpfError, match="mixes netlists"):
        datasheet.read_values(run, lpf_config())


def test_runs_that_disagree_fail(tmp_path):
    line = ("gain_1k", "tt", 0.0678, "dB", "tran", "tt")
    first = write_run(tmp_path / "first", [line])
    second = write_run(tmp_path / "second", [line[:2] + (0.0700,) + line[3:]])
    with pytest.raises(LpfError, match="reads"):
        datasheet.merge_values([first, second], lpf_config())

# ------------------------------------------------------------------
# Solver tolerance of the THD figures
# ------------------------------------------------------------------

THD_LINE = ("thd_1k", "tt", -94.71, "dB", "tran", "tt")


def test_thd_at_default_tolerance(tmp_path):
    values = {value.row: value for value in
              datasheet.read_values(write_run(tmp_path / "run", [THD_LINE]), lpf_config())}
    assert values["thd_1k"].reltol == solver.DEFAULT_RELTOL
    assert datasheet.value_text(lpf_config().rows["thd_1k"], -94.71, values["thd_1k"].reltol) \
        == "-94.71 (reltol 1e-3, not converged)"
    assert datasheet.unconverged(values.values())


def test_thd_tolerance_read_from_deck(tmp_path):
    run = write_run(tmp_path / "run", [THD_LINE], deck=DECK + ".option reltol=1e-4\n")
    value = datasheet.read_values(run, lpf_config())[0]
    assert value.reltol == pytest.approx(1e-4)
    assert datasheet.value_text(lpf_config().rows["thd_1k"], value.value, value.reltol) \
        == "-94.71 (reltol 1e-4)"
    assert not datasheet.unconverged([value])


def test_gain_carries_no_tolerance(tmp_path):
    run = write_run(tmp_path / "run", [("gain_1k", "tt", 0.0671, "dB", "tran", "tt")])
    (run / "spec" / "tran" / "tt" / "run.sp").unlink()
    assert datasheet.read_values(run, lpf_config())[0].reltol is None


def test_thd_without_deck_fails(tmp_path):
    run = write_run(tmp_path / "run", [THD_LINE])
    (run / "spec" / "tran" / "tt" / "run.sp").unlink()
    with pytest.raises(LpfError, match="solver tolerance of its THD is unknown"):
        datasheet.read_values(run, lpf_config())


def test_mixed_tolerances_in_mismatch_fail(tmp_path):
    run = write_run(tmp_path / "run", [
        ("thd_1k_mismatch", f"tt sample {index}", -90.0, "dB", "tran", f"tt_sample_{index}")
        for index in (1, 2)])
    deck = run / "spec" / "tran" / "tt_sample_2" / "run.sp"
    deck.write_text(DECK + ".option reltol=1e-4\n")
    values = datasheet.merge_values([run], lpf_config())
    with pytest.raises(LpfError, match="mixes solver tolerances"):
        datasheet.mismatch_rows(lpf_config(), values,
                                {"lpf:spec:gain_1k_mismatch", "lpf:spec:ota_offset_random"})


def test_missed_and_unconverged_in_one_note():
    row = lpf_config().rows["thd_vs_mim"]
    assert datasheet.value_text(row, 4.648, 1e-3) == "4.648 (missed, reltol 1e-3, not converged)"
    assert datasheet.value_text(row, 1.2, 1e-4) == "1.2 (reltol 1e-4)"
    assert datasheet.value_text(row, 1.2) == "1.2"


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------


def mini_values(tmp_path, ripple=True):
    lines = [("gain_1k", "tt", 0.11, "dB", "tran", "tt"),
             ("gain_1k", "ss_cold", 0.22, "dB", "tran", "ss_cold"),
             ("gain_1k", "ff_hot", -0.33, "dB", "tran", "ff_hot"),
             ("power_tt", "tt", 231.5, "uW", "tran", "tt"),
             ("power_tt", "ff_hot", 263.3, "uW", "tran", "ff_hot"),
             ("dr_stretch", "tt", 79.25, "dB", "noise", "tt"),
             ("dr_stretch", "ss_cold", 83.5, "dB", "noise", "ss_cold"),
             ("dr_stretch", "ff_hot", 77.13, "dB", "noise", "ff_hot"),
             ("gain_mismatch", "tt sample 2", 0.05, "dB", "tran", "tt_sample_2"),
             ("gain_mismatch", "tt sample 1", 0.09, "dB", "tran", "tt_sample_1"),
             ("gain_mismatch", "tt sample 3", 0.01, "dB", "tran", "tt_sample_3"),
             ("pm_ota1", "tt", 64.9, "deg", "stab", "tt"),
             ("pm_ota1", "ss_cold", 71.2, "deg", "stab", "ss_cold"),
             ("pm_ota1", "ff_hot", 63.9, "deg", "stab", "ff_hot")]
    if ripple:
        lines += [("ripple", corner, value, "dB", "model", corner)
                  for corner, value in (("tt", 0.21), ("ss_cold", 0.25), ("ff_hot", 0.19))]
    run = write_run(tmp_path / "run", lines, extracted=("tran",))
    return datasheet.merge_values([run], mini_config())


def test_table_rows_and_corner_order(tmp_path):
    config = mini_config()
    values = mini_values(tmp_path)
    header = datasheet.nominal_header(config)
    assert header[3:6] == ["tt", "ss_cold", "ff_hot"]

    table = datasheet.nominal_rows(config, values, set(),
                                   lambda row: row.bench not in datasheet.STABILITY)
    assert [row[0] for row in table] == ["gain_1k", "power_tt", "dr_stretch", "ripple"]
    rows = {row[0]: dict(zip(header, row)) for row in table}
    assert [rows["gain_1k"][corner] for corner in ("tt", "ss_cold", "ff_hot")] == \
        ["0.11", "0.22 (missed)", "-0.33"]
    assert [rows["power_tt"][corner] for corner in ("tt", "ss_cold", "ff_hot")] == ["231.5", "", ""]
    assert rows["dr_stretch"]["Limit"] == "at least 82 (stretch)"
    assert rows["dr_stretch"]["ss_cold"] == "83.5"
    assert rows["dr_stretch"]["ff_hot"] == "77.13 (missed)"
    assert rows["gain_1k"]["Netlist"] == "extracted"
    assert rows["dr_stretch"]["Netlist"] == "schematic"
    assert rows["ripple"]["Netlist"] == "model"
    assert rows["ripple"]["ss_cold"] == "0.25"

    stability = datasheet.nominal_rows(config, values, set(),
                                       lambda row: row.bench in datasheet.STABILITY)
    assert [row[0] for row in stability] == ["pm_ota1"]


def test_missing_row_fails_unless_pending(tmp_path):
    config = mini_config()
    values = mini_values(tmp_path, ripple=False)
    with pytest.raises(LpfError, match="ripple has no value at tt"):
        datasheet.nominal_rows(config, values, set(), lambda row: True)
    table = datasheet.nominal_rows(config, values, {"mini:spec:ripple"}, lambda row: True)
    ripple = [row for row in table if row[0] == "ripple"][0]
    assert ripple[3:6] == ["pending"] * 3
    assert ripple[8] == "model"


def test_mismatch_range(tmp_path):
    table = datasheet.mismatch_rows(mini_config(), mini_values(tmp_path), set())
    assert len(table) == 1
    assert table[0][3:6] == ["tt", "3", "0.01 to 0.09"]


def test_limit_text():
    rows = mini_config().rows
    assert datasheet.limit_text(rows["gain_1k"]) == "-0.4 to 0.2"
    assert datasheet.limit_text(rows["power_tt"]) == "at most 250"

# ------------------------------------------------------------------
# Records and noise
# ------------------------------------------------------------------


def test_response_figures():
    record = datasheet.read_record(CASES / "records", "response")
    figures = datasheet.response_figures(record)
    assert figures["ripple_db"] == pytest.approx(0.25)
    assert figures["atten_db"] == pytest.approx(20.0)
    assert figures["peak_db"] == pytest.approx(0.25)


def test_records_read():
    linearity = datasheet.read_record(CASES / "records", "linearity")
    assert list(linearity["thd_db"]) == [-95.0, -89.0]
    temperature = datasheet.read_record(CASES / "records", "temperature")
    assert list(temperature["temp_c"]) == [-40.0, 85.0]


def test_missing_record_fails(tmp_path):
    shutil.copytree(CASES / "records", tmp_path / "records")
    (tmp_path / "records" / "temperature.csv").unlink()
    with pytest.raises(LpfError, match="temperature.csv is missing"):
        datasheet.read_record(tmp_path / "records", "temperature")


@pytest.mark.parametrize("change", [("0.25", "0.2.5"), ("freq_hz,gain_db", "freq,gain"),
                                    ("2000,0.25", "2000")])
def test_garbled_record_fails(tmp_path, change):
    path = tmp_path / "response_tt.csv"
    path.write_text((CASES / "records" / "response_tt.csv").read_text().replace(*change))
    with pytest.raises(LpfError):
        datasheet.read_record(tmp_path, "response")


def test_short_response_fails(tmp_path):
    (tmp_path / "response_tt.csv").write_text("freq_hz,gain_db\n300,0\n1000,0\n4000,-3\n")
    with pytest.raises(LpfError, match="covers"):
        datasheet.response_figures(datasheet.read_record(tmp_path, "response"))


def flat_noise(folder):
    freq = np.linspace(0.0, 64e3, 641)
    psd = np.full_like(freq, 1e-14)
    return {"freq": freq, "ktc": psd / 2, "ota1": psd / 4, "ota2": psd / 8, "ota3": psd / 8,
            "total": psd}


def test_noise_density(tmp_path):
    density = datasheet.noise_density(flat_noise, tmp_path)
    assert density["inband_uv"] == pytest.approx(np.sqrt(1e-14 * 3100) * 1e6, rel=1e-6)


def test_noise_density_missing_key(tmp_path):
    def partial(folder):
        result = flat_noise(folder)
        del result["ota2"]
        return result
    with pytest.raises(LpfError, match="ota2"):
        datasheet.noise_density(partial, tmp_path)

# ------------------------------------------------------------------
# Whole datasheet
# ------------------------------------------------------------------

PITCH_UM = 9.5
UNIT_UM  = 8.0


def write_gds(path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(66, 20)).insert(db.DBox(-UNIT_UM / 2, -UNIT_UM / 2,
                                                     UNIT_UM / 2, UNIT_UM / 2))
    section = layout.create_cell("section")
    for index, prefix in enumerate(["cin", "c1d1", "k21", "miller"]):
        for r in range(2):
            for c in range(2):
                at = db.DTrans(db.DVector(c * PITCH_UM, 100 * index + r * PITCH_UM))
                instance = section.insert(db.DCellInstArray(unit.cell_index(), at))
                instance.set_property(61, f"{prefix}_{r}_{c}")
    top = layout.create_cell("lpf_int1")
    top.insert(db.DCellInstArray(section.cell_index(), db.DTrans()))
    layout.write(str(path))
    return path


def write_signoff_runs(folder):
    config = lpf_config()
    lines = []
    for row in config.rows.values():
        if row.low is not None and row.high is not None:
            level = (row.low + row.high) / 2
        else:
            level = row.low + 1 if row.low is not None else row.high - 1
        if row.samples:
            lines += [(row.name, f"tt sample {index}", level, row.unit, row.bench,
                       f"tt_sample_{index}") for index in (1, 2)]
            continue
        lines += [(row.name, corner, level, row.unit, row.bench, corner) for corner in row.corners]
    lpf = write_run(folder / "lpf", lines, extracted=("tran", "stab", "startup"))
    (lpf / "spec" / "twin" / "tt" / "post.log").write_text(
        "thd_mos_db = -93.2093\nthd_mim_db = -94.4682\nthd_excess_db = 1.2590\n")
    (lpf / "spec" / "noise" / "tt" / "command.log").write_text("mos_unit_ff = 491.18\n")
    (lpf / "spec" / "tran" / "tt" / "tran1k.txt").write_text("time vsig vout\n")

    int1 = write_run(folder / "lpf_int1",
                     [("int1_pm", corner, 64.0, "deg", "int1", corner)
                      for corner in ("tt", "ss_cold", "ff_hot")], extracted=("int1",))
    (int1 / "report.json").write_text(json.dumps({"verdict": "PASS",
                                                  "figures": {"lpf_int1.area_um2": 130369.26}}))


def test_whole_datasheet(tmp_path):
    gds = write_gds(tmp_path / "lpf_int1.gds")
    write_signoff_runs(tmp_path / "signoff")
    out = tmp_path / "doc"
    out.mkdir()
    for picture in ("spectrum_1k_tt.png", "layout_lpf_int1.png"):
        (out / picture).write_bytes(b"\x89PNG\r\n\x1a\n")

    argv = ["--run-dir", str(tmp_path / "signoff"), "--records", str(CASES / "records"),
            "--out", str(out), "--gds", str(gds)]
    assert datasheet.main(argv, noise_source=flat_noise) == 0

    text = (out / "datasheet.rst").read_text()
    assert ".. sectnum::" in text
    assert datasheet.UNCONVERGED in text
    assert "so its harmonics are not converged" in text
    assert "     - -61 (reltol 1e-3, not converged)\n" in text
    assert "generated by lpf/datasheet.py" in text
    assert "ripple of 0.250 dB" in text and "20.00 dB of attenuation" in text
    # 2 x 2 units of 8 um at 9.5 um pitch; K12 is 31 units of the same pitch
    assert "     - 306\n" in text
    assert f"     - {31 * PITCH_UM ** 2:,.0f}\n" in text
    assert f"     - 880\n     -  \n     - {880 * PITCH_UM ** 2:,.0f}\n" in text
    for key, _, _ in datasheet.read_pending(REPO / "signoff" / "pending"):
        assert key in text
    for picture in ("response.png", "noise_density.png"):
        data = (out / picture).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000


def test_whole_datasheet_without_records(tmp_path):
    write_signoff_runs(tmp_path / "signoff")
    argv = ["--run-dir", str(tmp_path / "signoff"), "--records", str(tmp_path / "none"),
            "--out", str(tmp_path / "doc"), "--gds", str(tmp_path / "none.gds")]
    assert datasheet.main(argv, noise_source=flat_noise) == 1
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_missing_run_fails(tmp_path):
    argv = ["--run-dir", str(tmp_path), "--out", str(tmp_path / "doc")]
    assert datasheet.main(argv, noise_source=flat_noise) == 1
