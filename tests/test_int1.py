# ------------------------------------------------------------------
# test_int1.py   the int1 bench's load copies the next stage's K12
# ------------------------------------------------------------------
# benches/int1.sp loads the drawn input section with the node-1 units of
# K12, written out in the deck. A change to K12 in lpf_scn2 must reach it.

from pathlib import Path

from lpf.noise import read_devices

REPO = Path(__file__).resolve().parents[1]


def test_int1_load_matches_lpf_scn2():
    bench = read_devices((REPO / "benches" / "int1.sp").read_text())
    section = read_devices((REPO / "cells" / "lpf_scn2.spice").read_text())
    assert bench["xk12"] == section["xk12"]


def test_int1_load_differs_when_count_changes():
    section = read_devices((REPO / "cells" / "lpf_scn2.spice").read_text())
    text = (REPO / "benches" / "int1.sp").read_text().replace("mult=31 m=31", "mult=30 m=30")
    assert read_devices(text)["xk12"] != section["xk12"]

