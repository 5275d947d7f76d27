# ------------------------------------------------------------------
# test_measure.py   sampled figures on synthetic bench records
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lpf import LpfError, measure, post
from lpf.wave import read_wave

# ------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------

PERIOD   = 1 / 128e3
VDD      = 1.8
EDGE     = 2e-9
FALL     = 3.8e-6
SETTLED  = 100e-9
SAMPLE   = FALL + EDGE / 2 - 20e-9
START    = 1.6e-3
KNOTS    = np.array([0, EDGE, SETTLED, FALL, FALL + EDGE, FALL + 11e-9,
                     3.9e-6, 3.9e-6 + EDGE, 7.7e-6, 7.7e-6 + EDGE])
REPO     = Path(__file__).resolve().parents[1]


def time_grid(start, periods, offsets=(0.0,)):
    uniform = start + np.arange(periods * 16 + 1) * PERIOD / 16
    knots = [start + offset + (np.arange(periods)[:, None] * PERIOD + KNOTS).ravel()
             for offset in offsets]
    return np.unique(np.concatenate([uniform, *knots]))


def period_knots(start, periods, offset, shape):
    return (start + offset + np.arange(periods)[:, None] * PERIOD + shape).ravel()


def phase_line(time, start, periods, offset=0.0, high=VDD):
    knots = period_knots(start, periods, offset, [0, EDGE, FALL, FALL + EDGE])
    return high * np.interp(time, knots, np.tile([0.0, 1.0, 1.0, 0.0], periods))


def phase2_line(time, start, periods):
    knots = period_knots(start, periods, 0.0, [3.9e-6, 3.9e-6 + EDGE, 7.7e-6, 7.7e-6 + EDGE])
    return VDD * np.interp(time, knots, np.tile([0.0, 1.0, 1.0, 0.0], periods))


def held_node(time, start, phase1, phase2, offset=0.0):
    # settles to phase1[n] early in phase 1, moves to phase2[n] right after p1 falls
    periods = len(phase1)
    knots = period_knots(start, periods, offset, [SETTLED, FALL, FALL + 11e-9, PERIOD])
    values = np.column_stack([phase1, phase1, phase2, phase2]).ravel()
    return np.interp(time, knots, values)


def sample_times(start, periods, offset=0.0):
    return start + offset + np.arange(periods) * PERIOD + SAMPLE


def tone(times, amplitudes, frequency=1e3):
    return sum(amplitude * np.sin(2 * np.pi * order * frequency * times + 0.3 * order)
               for order, amplitude in amplitudes.items())


def write_wave(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="% .8e")
    return path


def tran_record(start=START, periods=260, output=None, vsig_hz=1e3, overdrive=(0.7, 0.65),
                dips=None):
    time = time_grid(start, periods)
    samples = sample_times(start, periods)
    if output is None:
        output = {1: 0.5}
    vout = 0.9 + tone(samples, output)
    flat = np.ones(periods)

    # phase 1 overdrive per period, with an optional dip in period 17
    settled = {"v1": np.full(periods, overdrive[0]), "v2": np.full(periods, overdrive[1])}
    for node, value in (dips or {}).items():
        settled[node][17] = value
    return {
        "time":  time,
        "vsig":  0.9 + 0.507 * np.sin(2 * np.pi * vsig_hz * time),
        "vout":  held_node(time, start, vout, 0.9 + 0.3 * (vout - 0.9)),
        "v1":    held_node(time, start, 0.78 + settled["v1"], 0.5 * flat),
        "v2":    held_node(time, start, 0.79 + settled["v2"], 0.5 * flat),
        "j1":    np.full_like(time, 0.20),
        "j2":    np.full_like(time, 0.21),
        "p1":    phase_line(time, start, periods),
        "p2":    phase2_line(time, start, periods),
        "vdd":   np.full_like(time, VDD),
        "idd":   np.full_like(time, 50e-6),
        "ibias": np.full_like(time, 5e-6),
        "vth":   np.full_like(time, 0.58),
    }

# ------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------


def test_samples_end_of_phase1(tmp_path):
    periods = 40
    time = time_grid(START, periods)
    index = np.arange(periods, dtype=float)
    record = {"time": time,
              "p1":   phase_line(time, START, periods),
              "vdd":  np.full_like(time, VDD),
              "node": held_node(time, START, index, 100 + index)}
    wave = read_wave(write_wave(tmp_path / "sampling.txt", record))

    edges = measure.sample_edges(wave)
    assert edges == pytest.approx(sample_times(START, periods) + 20e-9, abs=1e-10)
    assert measure.sample(wave, ["node"], edges)["node"] == pytest.approx(index, abs=1e-6)


def test_threshold_follows_supply(tmp_path):
    periods = 10
    time = time_grid(START, periods)
    supply = np.full_like(time, 1.0)
    record = {"time": time,
              "p1":   phase_line(time, START, periods, high=1.0) + 0.4,
              "vdd":  supply}
    wave = read_wave(write_wave(tmp_path / "offset.txt", record))

    # p1 rests at 0.4 V and tops out at 1.4 V, so it crosses 0.5 V late in the falling edge
    crossing = FALL + 0.9 * EDGE
    edges = measure.sample_edges(wave)
    assert edges - START - np.arange(periods) * PERIOD == pytest.approx(crossing, abs=5e-11)

# ------------------------------------------------------------------
# Gain and THD
# ------------------------------------------------------------------


# Harmonic 11 lies outside the THD sum and is there to be ignored.
@pytest.mark.parametrize("harmonics, thd_db", [
    ({2: 2.5e-3, 3: 2.5e-3 * np.sqrt(3)},              -40.0),
    ({3: 3e-4, 5: 4e-4, 11: 4e-4},                     -60.0),
    ({2: 3e-5, 7: 3e-5, 10: np.sqrt(7e-10)},           -80.0),
])
def test_gain_and_thd(tmp_path, harmonics, thd_db):
    output = {1: 0.5, **harmonics}
    wave = read_wave(write_wave(tmp_path / "tran1k.txt", tran_record(output=output)))

    gain_db, measured_thd_db = measure.gain_thd(wave)
    assert gain_db == pytest.approx(20 * np.log10(0.5 / 0.507), abs=0.01)
    assert measured_thd_db == pytest.approx(thd_db, abs=0.01)


def test_gain_other_level(tmp_path):
    wave = read_wave(write_wave(tmp_path / "tran1k.txt",
                                tran_record(output={1: 0.2535, 3: 1e-3})))
    assert measure.gain_thd(wave)[0] == pytest.approx(-6.0206, abs=0.01)


def test_folded_harmonics():
    count, tone_bin = 256, 50
    index = np.arange(count)
    vsig = np.sin(2 * np.pi * tone_bin * index / count)
    vout = vsig + 1e-3 * np.sin(2 * np.pi * 3 * tone_bin * index / count)

    # bin 150 aliases to bin 106
    assert measure.folded_bin(3 * tone_bin, count) == 106
    assert measure.folded_bin(6 * tone_bin, count) == 44
    assert measure.tone_figures(vsig, vout)[1] == pytest.approx(-60.0, abs=1e-6)


def test_incoherent_record_fails(tmp_path):
    wave = read_wave(write_wave(tmp_path / "tran1k.txt", tran_record(vsig_hz=1.1e3)))
    with pytest.raises(LpfError, match="not coherent"):
        measure.gain_thd(wave)


def test_short_record_fails(tmp_path):
    wave = read_wave(write_wave(tmp_path / "tran1k.txt", tran_record(periods=100)))
    with pytest.raises(LpfError, match="128 needed"):
        measure.gain_thd(wave)


def test_no_edge_fails(tmp_path):
    record = tran_record(periods=20)
    record["p1"] = np.full_like(record["time"], VDD)
    wave = read_wave(write_wave(tmp_path / "tran1k.txt", record))
    with pytest.raises(LpfError, match="no falling edge"):
        measure.gain_thd(wave)


def test_twin(tmp_path):
    # p1m runs in antiphase to p1, so each output is valid only on its own phase line
    periods, shift = 260, 3.9e-6
    time = time_grid(START, periods, offsets=(0.0, shift))
    mos = 0.9 + tone(sample_times(START, periods), {1: 0.5, 3: 5e-4})
    mim = 0.9 + tone(sample_times(START, periods, shift), {1: 0.5, 3: 2.5e-4})
    record = {"time":  time,
              "vsig":  0.9 + 0.507 * np.sin(2 * np.pi * 1e3 * time),
              "p1":    phase_line(time, START, periods),
              "vout":  held_node(time, START, mos, np.full(periods, 0.9)),
              "p1m":   phase_line(time, START, periods, offset=shift),
              "voutm": held_node(time, START, mim, np.full(periods, 0.9), offset=shift)}
    wave = read_wave(write_wave(tmp_path / "twin.txt", record))

    thd_mos_db, thd_mim_db, thd_excess_db = measure.twin_thd(wave)
    assert thd_mos_db == pytest.approx(-60.0, abs=0.01)
    assert thd_mim_db == pytest.approx(-66.0206, abs=0.01)
    assert thd_excess_db == pytest.approx(6.0206, abs=0.01)

# ------------------------------------------------------------------
# Power and overdrive
# ------------------------------------------------------------------


def test_power_whole_periods(tmp_path):
    record = tran_record()
    time = record["time"]

    # 30 uA more while p1 is high, and a large draw outside the window to catch a wrong span
    record["idd"] = 50e-6 + 30e-6 * record["p1"] / VDD
    record["idd"][time < START + 1e-6] = 500e-6
    record["idd"][time > START + measure.TONE_SAMPLES * PERIOD] = 500e-6
    wave = read_wave(write_wave(tmp_path / "tran1k.txt", record))

    expected = 1e6 * VDD * (50e-6 + 30e-6 * FALL / PERIOD + 5e-6)
    assert measure.power_uw(wave) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("node, worst_run", [("v1", "1k"), ("v2", "1k"),
                                             ("v1", "4k"), ("v2", "4k")])
def test_overdrive(tmp_path, node, worst_run):
    waves = []
    for run in ("1k", "4k"):
        dips = {"v1": 0.45, "v2": 0.45}
        dips[node] = 0.42 if run == worst_run else 0.47
        record = tran_record(periods=30, dips=dips)
        waves.append(read_wave(write_wave(tmp_path / f"tran{run}.txt", record)))

    assert measure.overdrive_v(waves) == pytest.approx(0.42, abs=1e-6)

# ------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------


STARTUP_PERIODS = 384


def startup_record(stuck=False):
    periods = STARTUP_PERIODS
    time = time_grid(0.0, periods)
    vdd = VDD * np.clip(time / 100e-6, 0, 1)
    after = np.clip(time - 100e-6, 0, None)
    level = 1.37 / VDD * vdd
    record = {"time": time,
              "vdd":  vdd,
              "p1":   phase_line(time, 0.0, periods) * vdd / VDD,
              "v1":   level + 0.05 + 0.4 * np.exp(-after / 0.2e-3),
              "v2":   level - 0.3 * np.exp(-after / 0.35e-3),
              "vout": vdd / 2 + 0.2 * np.exp(-after / 0.1e-3),
              "vl1":  level,
              "vl2":  level,
              "vcm":  vdd / 2}
    if stuck:
        record["v2"] = record["v2"] + 0.2
    return record


def test_settle_exponential(tmp_path):
    record = startup_record()
    wave = read_wave(write_wave(tmp_path / "startup.txt", record))

    # v2 settles last, and its final sample still sits a little below the level
    last = sample_times(0.0, STARTUP_PERIODS)[-1] - 100e-6
    tail = 0.3 * np.exp(-last / 0.35e-3)
    enter = 100e-6 + 0.35e-3 * np.log(0.3 / (2e-3 + tail))
    settle = 1e-3 * measure.settle_ms(wave) + 99e-6
    assert enter <= settle < enter + PERIOD


def test_settle_stuck_node(tmp_path):
    wave = read_wave(write_wave(tmp_path / "startup.txt", startup_record(stuck=True)))
    assert measure.settle_ms(wave) == pytest.approx(3.0 - 0.099, abs=1e-4)


def test_settled_from_start(tmp_path):
    record = startup_record()
    for node, level in (("v1", 1.37), ("v2", 1.37), ("vout", 0.9),
                        ("vl1", 1.37), ("vl2", 1.37), ("vcm", 0.9)):
        record[node] = np.full_like(record["time"], level)
    wave = read_wave(write_wave(tmp_path / "startup.txt", record))
    assert measure.settle_ms(wave) == 0.0

# ------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------


def test_missing_file(tmp_path):
    with pytest.raises(LpfError, match="no such waveform file"):
        read_wave(tmp_path / "tran1k.txt")


def test_missing_column(tmp_path):
    record = tran_record(periods=20)
    del record["vth"]
    wave = read_wave(write_wave(tmp_path / "tran1k.txt", record))
    with pytest.raises(LpfError, match="missing column 'vth'"):
        measure.overdrive_v([wave])


def test_garbled_line(tmp_path):
    path = write_wave(tmp_path / "tran1k.txt", tran_record(periods=5))
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LpfError, match=":8: non-numeric"):
        read_wave(path)


def test_truncated_row(tmp_path):
    path = write_wave(tmp_path / "tran1k.txt", tran_record(periods=5))
    text = path.read_text()
    path.write_text(text[:-30] + "\n")
    with pytest.raises(LpfError, match="header has 13 names"):
        read_wave(path)


def test_time_backward_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", {"time": np.array([0.0, 2.0, 1.0]),
                                              "a":    np.zeros(3)})
    with pytest.raises(LpfError, match=":4: time goes backward"):
        read_wave(path)


def test_equal_times_keep_later(tmp_path):
    path = write_wave(tmp_path / "wave.txt", {"time": np.array([0.0, 1.0, 1.0, 2.0]),
                                              "a":    np.array([0.0, 5.0, 7.0, 9.0])})
    wave = read_wave(path)
    assert list(wave["time"]) == [0.0, 1.0, 2.0]
    assert list(wave["a"]) == [0.0, 7.0, 9.0]

# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------


def test_post_tran(tmp_path, capsys):
    write_wave(tmp_path / "tran1k.txt", tran_record(output={1: 0.5, 2: 5e-4}))
    write_wave(tmp_path / "tran4k.txt", tran_record(periods=30, overdrive=(0.6, 0.55)))

    assert post.main(["tran", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["gain_db", "thd_db", "power_uw", "overdrive_v"]
    assert float(printed["thd_db"]) == pytest.approx(-60.0, abs=0.01)
    assert float(printed["power_uw"]) == pytest.approx(99.0, abs=0.05)
    assert float(printed["overdrive_v"]) == pytest.approx(0.55, abs=1e-4)


def test_post_tran_sample_skips_4k(tmp_path, capsys):
    record = tran_record(output={1: 0.5, 2: 5e-4})
    record["sampled"] = np.ones_like(record["time"])
    write_wave(tmp_path / "tran1k.txt", record)

    assert post.main(["tran", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["gain_db", "thd_db", "power_uw"]


def test_post_tran_nominal_needs_4k(tmp_path, capsys):
    record = tran_record()
    record["sampled"] = np.zeros_like(record["time"])
    write_wave(tmp_path / "tran1k.txt", record)

    assert post.main(["tran", "--dir", str(tmp_path)]) == 1
    assert "tran4k.txt: no such waveform file" in capsys.readouterr().err


def test_post_tran_mixed_flag_fails(tmp_path, capsys):
    record = tran_record()
    record["sampled"] = np.zeros_like(record["time"])
    record["sampled"][-1] = 1.0
    write_wave(tmp_path / "tran1k.txt", record)

    assert post.main(["tran", "--dir", str(tmp_path)]) == 1
    assert "sampled column is neither 0 nor 1 throughout" in capsys.readouterr().err


def test_post_fails_without_files(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lpf.post", "startup", "--dir", str(tmp_path)],
                            cwd=REPO, capture_output=True, text=True)
    assert result.returncode != 0
    assert "startup.txt: no such waveform file" in result.stderr
    assert result.stdout == ""

# ------------------------------------------------------------------
# OTA open-loop gain over the output range
# ------------------------------------------------------------------

LEVELS = np.array([0.25, 0.44, 0.63, 0.82, 1.01, 1.20, 1.37, 1.56])


def ota_table(path, gains=(90.0, 90.0, 90.0), levels=LEVELS, miss=(0.0, 0.0, 0.0)):
    columns = {"level": levels}
    for index, shift in enumerate(miss, start=1):
        columns[f"out{index}"] = levels + shift
    for index, gain in enumerate(gains, start=1):
        # gain falls by up to 6 dB towards the top of the range
        columns[f"gain{index}_db"] = gain - 6.0 * ((levels - 0.25) / 1.31) ** 2
    write_wave(path, columns)
    return read_wave(path, "level")


@pytest.mark.parametrize("gains, worst", [((90.0, 75.0, 88.0), 2), ((75.0, 90.0, 88.0), 1)])
def test_ota_lowest_gain(tmp_path, gains, worst):
    per_ota, gain_db = measure.ota_gain_db(ota_table(tmp_path / "ota_gain.txt", gains))
    assert gain_db == pytest.approx(69.0)
    assert per_ota[worst] == pytest.approx(69.0)
    assert per_ota[3] == pytest.approx(82.0)


def test_ota_short_levels_fail(tmp_path):
    with pytest.raises(LpfError):
        measure.ota_gain_db(ota_table(tmp_path / "ota_gain.txt", levels=LEVELS[1:]))
    with pytest.raises(LpfError):
        measure.ota_gain_db(ota_table(tmp_path / "ota_gain.txt", levels=LEVELS[:-1]))


def test_ota_missed_level_fails(tmp_path):
    # an output that cannot reach a level of the range
    with pytest.raises(LpfError):
        measure.ota_gain_db(ota_table(tmp_path / "ota_gain.txt", miss=(0.0, 0.0, -0.02)))
    per_ota, _ = measure.ota_gain_db(ota_table(tmp_path / "ota_gain.txt", miss=(0.005, 0, 0)))
    assert len(per_ota) == 3


def test_post_ota(tmp_path, capsys):
    ota_table(tmp_path / "ota_gain.txt", gains=(90.0, 80.0, 85.0))
    assert post.main(["ota", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_min_db"]) == pytest.approx(74.0)
    (tmp_path / "ota_gain.txt").unlink()
    assert post.main(["ota", "--dir", str(tmp_path)]) == 1
