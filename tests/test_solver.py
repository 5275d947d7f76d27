# ------------------------------------------------------------------
# test_solver.py   solver tolerance read from a run's deck
# ------------------------------------------------------------------

import pytest

from lpf import LpfError, solver


def bench_folder(run):
    folder = run / "spec" / "tran" / "tt"
    folder.mkdir(parents=True)
    return folder


@pytest.mark.parametrize("deck, reltol", [
    ("* tran\n.option num_threads=1\n", 1e-3),
    ("* tran\n.option reltol=1e-4\n", 1e-4),
    ("* tran\n.options abstol=1e-12 reltol = 2.5e-5\n", 2.5e-5),
    ("* tran\n.control\noption reltol=1e-2\n.endc\n", 1e-2),
    ("* tran\n.option reltol=1e-4\n.option reltol=1e-5\n", 1e-5),
    ("* tran\n* .option reltol=1e-4 is a comment\n", 1e-3)])
def test_deck_reltol(tmp_path, deck, reltol):
    folder = bench_folder(tmp_path)
    (folder / "run.sp").write_text(deck)
    assert solver.deck_reltol(folder, "run.sp") == pytest.approx(reltol)


def test_header_beside_a_command_deck(tmp_path):
    folder = bench_folder(tmp_path)
    header = folder / "header.spice"
    header.write_text("* tt\n.option seed=1 reltol=1e-5\n")
    (folder / "tone.sp").write_text(f"* tone\n.include {header}\n.include filter.spice\n")
    assert solver.deck_reltol(folder, "tone.sp") == pytest.approx(1e-5)
    (folder / "tone.sp").write_text(f"* tone\n.include {header}\n.option reltol=1e-4\n")
    assert solver.deck_reltol(folder, "tone.sp") == pytest.approx(1e-4)


def test_include_outside_the_run_is_not_read(tmp_path):
    folder = bench_folder(tmp_path)
    (tmp_path / "fixture.spice").write_text(".option reltol=1e-5\n")
    (folder / "tone.sp").write_text(f"* tone\n.include {tmp_path / 'fixture.spice'}\n")
    assert solver.deck_reltol(folder, "tone.sp") == solver.DEFAULT_RELTOL


def test_missing_deck_fails(tmp_path):
    with pytest.raises(LpfError, match="run.sp is missing"):
        solver.deck_reltol(bench_folder(tmp_path), "run.sp")


def test_garbled_setting_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "run.sp").write_text(".option reltol=1e-4x\n")
    with pytest.raises(LpfError, match="not a number"):
        solver.deck_reltol(folder, "run.sp")


def test_notes():
    assert [solver.tolerance_text(value) for value in (1e-3, 2.5e-4, 1e-5)] == \
        ["1e-3", "2.5e-4", "1e-5"]
    assert solver.solver_note(1e-3) == "reltol 1e-3, not converged"
    assert solver.solver_note(2e-3) == "reltol 2e-3, not converged"
    assert solver.solver_note(1e-4) == "reltol 1e-4"
    assert solver.solver_note(None) is None
