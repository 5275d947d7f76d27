# ------------------------------------------------------------------
# test_wave.py   waveform reader on good, cut and binary files
# ------------------------------------------------------------------

import numpy as np
import pytest

from lpf import LpfError
from lpf.wave import read_raw, read_wave

GOOD = " time            vout\n 0.00000000e+00  9.00000000e-01\n 1.00000000e-06  9.50000000e-01\n"


def test_good_file_reads_both_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    wave = read_wave(path)
    assert list(wave["vout"]) == [0.9, 0.95]


def test_file_cut_inside_its_last_number_fails(tmp_path):
    # Three bytes short, the last value reads 9.5e-0 instead of 9.5e-01.
    path = tmp_path / "cut.txt"
    path.write_bytes(GOOD.encode()[:-3])
    with pytest.raises(LpfError, match="cut"):
        read_wave(path)


def test_file_cut_after_a_whole_line_still_reads(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(GOOD + " 2.00000000e-06  1.00000000e+00\n")
    assert len(read_wave(path)["time"]) == 3


def test_binary_file_fails_with_a_message(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"\x89PNG\r\n\x1a\n" + bytes(range(256)))
    with pytest.raises(LpfError, match="not a text file"):
        read_wave(path)


def test_nul_bytes_fail(tmp_path):
    path = tmp_path / "nul.txt"
    path.write_bytes(GOOD.encode().replace(b"9.5", b"9\x005"))
    with pytest.raises(LpfError, match="NUL"):
        read_wave(path)


def test_post_exits_one_on_a_cut_record(tmp_path, capsys):
    from lpf import post
    (tmp_path / "startup.txt").write_bytes(GOOD.encode()[:-3])
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "cut" in capsys.readouterr().err


# ------------------------------------------------------------------
# Record window
# ------------------------------------------------------------------

def record_file(tmp_path, flags):
    lines = [" time  vout  record"]
    for index, flag in enumerate(flags):
        lines.append(f" {index * 1e-6:.8e}  {0.5 + 0.1 * index:.8e}  {flag:.8e}")
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_record_column_keeps_the_rows_after_the_preroll(tmp_path):
    wave = read_wave(record_file(tmp_path, [0, 0, 0, 1, 1]))
    assert list(wave["time"]) == pytest.approx([3e-6, 4e-6])
    assert list(wave["vout"]) == pytest.approx([0.8, 0.9])


def test_record_column_that_falls_back_fails(tmp_path):
    with pytest.raises(LpfError, match="falls back"):
        read_wave(record_file(tmp_path, [0, 1, 1, 0, 1]))


def test_record_column_with_another_value_fails(tmp_path):
    with pytest.raises(LpfError, match="other than 0 and 1"):
        read_wave(record_file(tmp_path, [0, 0, 0.5, 1, 1]))


def test_record_of_one_row_fails(tmp_path):
    with pytest.raises(LpfError, match="fewer than two rows"):
        read_wave(record_file(tmp_path, [0, 0, 0, 0, 1]))


def raw_file(path, names, rows, flags="real", points=None):
    header = ["Title: noise", "Date: today", "Plotname: Noise Spectral Density Curves",
              f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_file_reads_every_vector(tmp_path):
    path = tmp_path / "noise.raw"
    raw_file(path, ["frequency", "onoise_spectrum", "onoise.m.x1.m"],
             [[10.0, 3e-9, 1e-9], [100.0, 2e-9, 5e-10]])
    wave = read_raw(path)
    assert list(wave["frequency"]) == [10.0, 100.0]
    assert list(wave["onoise.m.x1.m"]) == [1e-9, 5e-10]


def test_raw_file_cut_short_fails(tmp_path):
    path = tmp_path / "noise.raw"
    raw_file(path, ["frequency", "onoise_spectrum"], [[10.0, 3e-9], [100.0, 2e-9]], points=3)
    with pytest.raises(LpfError, match="bytes of data"):
        read_raw(path)


def test_complex_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    raw_file(path, ["frequency", "v"], [[10.0, 1.0], [100.0, 2.0]], flags="complex")
    with pytest.raises(LpfError, match="complex"):
        read_raw(path)


def test_ascii_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: noise\nValues:\n0 1.0\n")
    with pytest.raises(LpfError, match="not a binary raw file"):
        read_raw(path)
