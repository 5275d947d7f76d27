# ------------------------------------------------------------------
# test_plots.py   datasheet curves from synthetic records
# ------------------------------------------------------------------

from lpf import plots
from tests.test_measure import tran_record, write_wave


def test_spectrum_png(tmp_path):
    record = write_wave(tmp_path / "tran1k.txt", tran_record(output={1: 0.5, 3: 0.005}))
    (tmp_path / "run.sp").write_text("* tran deck\n")
    output = tmp_path / "spectrum.png"
    assert plots.main([str(record), str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_spectrum_without_deck(tmp_path):
    record = write_wave(tmp_path / "tran1k.txt", tran_record(output={1: 0.5, 3: 0.005}))
    assert plots.main([str(record), str(tmp_path / "spectrum.png")]) == 1
    assert not (tmp_path / "spectrum.png").exists()


def test_spectrum_missing_record(tmp_path):
    assert plots.main([str(tmp_path / "none.txt"), str(tmp_path / "spectrum.png")]) == 1
    assert not (tmp_path / "spectrum.png").exists()
