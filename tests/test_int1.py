# ------------------------------------------------------------------
# test_int1.py   the int1 bench loads OTA 1 with real sections
# ------------------------------------------------------------------
# benches/int1.sp must hold nodes 2 and 3 with lpf_int2 and lpf_int3, never
# with a source standing in for their OTAs.

from pathlib import Path

from lpf.noise import logical_lines

REPO = Path(__file__).resolve().parents[1]


def case_lines(text):
    lines = logical_lines(text)
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt int1_case"))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return [line.split() for line in lines[start + 1:end]]


def sources_on(lines, node):
    return [fields[0] for fields in lines
            if fields[0][0].lower() in "vbe" and node in (name.lower() for name in fields[1:3])]


def test_int1_bench_instantiates_the_real_neighbours():
    lines = case_lines((REPO / "benches" / "int1.sp").read_text())
    cells = [fields[-1] for fields in lines if fields[0].lower().startswith("x")]
    assert "lpf_int2" in cells and "lpf_int3" in cells
    assert sources_on(lines, "v2") == ["vop2"]
    assert sources_on(lines, "v3") == ["vop3"]


def test_a_source_on_node_2_is_seen():
    text = (REPO / "benches" / "int1.sp").read_text()
    text = text.replace("xint2 ", "vn2 v2 0 1.37\n*xint2 ", 1)
    lines = case_lines(text)
    assert "vn2" in sources_on(lines, "v2")
