# ------------------------------------------------------------------
# test_wave.py   waveform reader on good, cut and binary files
# ------------------------------------------------------------------

import pytest

from lpf import LpfError
from lpf.wave import read_wave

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
