import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

# Layer numbers typed from the kit's layer map, not taken from the script
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}
TIE = [(ACTIV, (-1, 0, 0, 1)), (PSD, (-1.1, -0.1, 0.1, 1.1))]
ANCHOR_METAL = [(METAL["Metal1"], (-50, -50, -49.8, -48))]
ANCHOR_TIE = [(ACTIV, (-60, -60, -59, -59)), (PSD, (-60.1, -60.1, -58.9, -58.9))]


def draw(folder, shapes, name="case.gds", extra_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if extra_top:
        layout.create_cell("OTHER")
    path = Path(folder) / name
    layout.write(str(path))
    return path


def measure(folder, shapes):
    layout, cell = rules.load(str(draw(folder, shapes)))
    return rules.latchup(layout, cell), rules.wide_metal(layout, cell)


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=120)


# In the test's own process, to avoid starting Python and KLayout again for every case
def check(capsys, path, *options):
    code = rules.main([str(path), *options])
    output = capsys.readouterr()
    return code, output.out, output.err


def pair(layer, width, space, run_length, neighbour=0.2):
    return [(METAL[layer], (0, 0, run_length, width)),
            (METAL[layer], (0, width + space, run_length, width + space + neighbour))]


# LU.B

@pytest.mark.parametrize("far_edge, count", [(19.5, 0), (20.5, 1)])
def test_n_plus_reach_to_a_tie(tmp_path, far_edge, count):
    latchup, _ = measure(tmp_path, TIE + ANCHOR_METAL + [(ACTIV, (far_edge - 1, 0, far_edge, 1))])
    assert len(latchup) == count
    if count:
        assert latchup[0].rule == "LU.b"
        assert abs(latchup[0].value - far_edge) < 0.03


def test_far_end_of_a_long_strip_fails(tmp_path):
    latchup, _ = measure(tmp_path, TIE + ANCHOR_METAL + [(ACTIV, (1, 0, 30, 1))])
    assert len(latchup) == 1
    assert abs(latchup[0].value - 30) < 0.03
    assert abs(latchup[0].box.left - 20) < 0.03 and abs(latchup[0].box.right - 30) < 0.001


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK])
def test_n_plus_under_a_well_or_block_is_not_counted(tmp_path, cover):
    area = [(ACTIV, (40, 0, 41, 1))]
    latchup, _ = measure(tmp_path, TIE + ANCHOR_METAL + area + [(cover, (38, -2, 43, 3))])
    assert latchup == []
    latchup, _ = measure(tmp_path, TIE + ANCHOR_METAL + area)
    assert len(latchup) == 1


def test_p_plus_inside_nwell_is_no_tie(tmp_path):
    latchup, _ = measure(tmp_path, TIE + ANCHOR_METAL + [(NWELL, (-3, -2, 0.5, 3)), (ACTIV, (5, 0, 6, 1))])
    assert len(latchup) == 1
    assert latchup[0].value is None


def test_ring_tie_does_not_reach_its_centre(tmp_path):
    bars = [(0, 0, 100, 5), (0, 95, 100, 100), (0, 0, 5, 100), (95, 0, 100, 100)]
    ring = [(layer, bar) for bar in bars for layer in (ACTIV, PSD)]
    latchup, _ = measure(tmp_path, ring + ANCHOR_METAL + [(ACTIV, (49, 49, 51, 51))])
    assert len(latchup) == 1
    assert abs(latchup[0].value - 45) < 0.03


@pytest.mark.parametrize("right, left", [(21, 23), (23, 21)])
def test_latchup_worst_is_the_farthest(tmp_path, capsys, right, left):
    areas = [(ACTIV, (right - 1, 0, right, 1)), (ACTIV, (-1 - left, 0, -left, 1))]
    code, out, err = check(capsys, draw(tmp_path, TIE + ANCHOR_METAL + areas))
    assert code == 1, err
    assert out.startswith("LU.b violations = 2, worst LU.b Activ 23.0")


# WIDE-METAL SPACING

@pytest.mark.parametrize("width, space, count", [(0.35, 0.20, 1), (0.35, 0.23, 0), (0.25, 0.20, 0)])
def test_metal1_wide_line_spacing(tmp_path, width, space, count):
    _, wide = measure(tmp_path, ANCHOR_TIE + pair("Metal1", width, space, 2))
    assert len(wide) == count
    if count:
        assert (wide[0].rule, wide[0].layer) == ("M1.e", "Metal1")
        assert abs(wide[0].value - space) < 0.001


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run_length, count",
                         [(0.40, 0.23, 1.5, 1), (0.40, 0.25, 1.5, 0), (0.38, 0.22, 1.5, 0), (0.40, 0.23, 0.8, 0)])
def test_upper_metal_wide_line_spacing(tmp_path, layer, width, space, run_length, count):
    _, wide = measure(tmp_path, ANCHOR_TIE + pair(layer, width, space, run_length))
    assert len(wide) == count
    if count:
        assert (wide[0].rule, wide[0].layer) == (f"M{layer[-1]}.e", layer)
        assert abs(wide[0].value - space) < 0.001


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("width, space, run_length, count",
                         [(10.5, 0.55, 12, 1), (10.5, 0.65, 12, 0), (9.5, 0.55, 12, 0), (10.5, 0.55, 9, 0)])
def test_very_wide_line_spacing(tmp_path, layer, width, space, run_length, count):
    _, wide = measure(tmp_path, ANCHOR_TIE + pair(layer, width, space, run_length, neighbour=0.5))
    assert len(wide) == count
    if count:
        assert (wide[0].rule, wide[0].layer) == (f"M{layer[-1]}.f", layer)
        assert abs(wide[0].value - space) < 0.001


@pytest.mark.parametrize("width, space, run_length, count",
                         [(6, 4.8, 60, 1), (6, 5.2, 60, 0), (6, 4.8, 40, 0), (4.5, 4.8, 60, 0)])
def test_topmetal2_wide_line_spacing(tmp_path, width, space, run_length, count):
    _, wide = measure(tmp_path, ANCHOR_TIE + pair("TopMetal2", width, space, run_length, neighbour=2.5))
    assert len(wide) == count
    if count:
        assert (wide[0].rule, wide[0].layer) == ("TM2.bR", "TopMetal2")
        assert abs(wide[0].value - space) < 0.001


def test_topmetal2_inside_inductor_is_not_counted(tmp_path):
    shapes = pair("TopMetal2", 6, 4.8, 60, neighbour=2.5) + [(INDUCTOR, (-1, -1, 61, 14))]
    _, wide = measure(tmp_path, ANCHOR_TIE + shapes)
    assert wide == []


@pytest.mark.parametrize("layer, width, space, run_length",
                         [("Metal1", 0.35, 0.20, 2), ("Metal4", 0.40, 0.23, 2), ("TopMetal2", 6, 4.8, 60)])
def test_gap_between_two_wide_lines_counts_once(tmp_path, layer, width, space, run_length):
    _, wide = measure(tmp_path, ANCHOR_TIE + pair(layer, width, space, run_length, neighbour=width))
    assert len(wide) == 1
    assert abs(wide[0].value - space) < 0.001


@pytest.mark.parametrize("first, second", [(0.20, 0.21), (0.21, 0.20)])
def test_wide_metal_worst_is_the_smallest_space(tmp_path, capsys, first, second):
    shapes = pair("Metal1", 0.35, first, 2) + [(layer, (x1, y1 + 5, x2, y2 + 5))
                                               for layer, (x1, y1, x2, y2) in pair("Metal1", 0.35, second, 2)]
    code, out, err = check(capsys, draw(tmp_path, ANCHOR_TIE + shapes))
    assert code == 1, err
    summary = out.splitlines()[1]
    offset = 0 if first < second else 5
    assert summary.startswith("wide_metal violations = 2, worst M1.e Metal1 space 0.200 um")
    assert summary.endswith(f"box 0.000 {0.35 + offset:.3f} 2.000 {0.55 + offset:.3f} um")


# COMMAND LINE

def test_clean_cell_passes(tmp_path):
    result = run(draw(tmp_path, TIE + [(ACTIV, (3, 0, 4, 1))] + pair("Metal1", 0.35, 0.23, 2)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["LU.b violations = 0", "wide_metal violations = 0"]


def test_violation_exits_one(tmp_path):
    result = run(draw(tmp_path, TIE + [(ACTIV, (3, 0, 4, 1))] + pair("Metal2", 0.40, 0.23, 2)))
    assert result.returncode == 1
    assert "wide_metal violations = 1" in result.stdout


def unusable_inputs(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    whole = draw(tmp_path, TIE + pair("Metal1", 0.35, 0.23, 2)).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    return [tmp_path / "missing.gds", garbled, truncated,
            draw(tmp_path, [], "empty.gds"),
            draw(tmp_path, ANCHOR_METAL, "no_activ.gds"),
            draw(tmp_path, TIE, "no_metal.gds"),
            draw(tmp_path, TIE + ANCHOR_METAL, "two_tops.gds", extra_top=True)]


def test_unreadable_inputs_fail(tmp_path, capsys):
    no_cells = tmp_path / "no_cells.gds"
    db.Layout().write(str(no_cells))
    for path in unusable_inputs(tmp_path) + [no_cells]:
        code, out, err = check(capsys, path)
        assert code == 2, path.name
        assert "violations" not in out, path.name
        assert err.startswith("error: "), path.name


def test_unreadable_input_exits_two(tmp_path):
    result = run(tmp_path / "missing.gds")
    assert result.returncode == 2
    assert "violations" not in result.stdout
    assert result.stderr.startswith("error: ")


def test_cell_option_picks_among_top_cells(tmp_path, capsys):
    path = draw(tmp_path, TIE + ANCHOR_METAL, extra_top=True)
    assert check(capsys, path, "--cell", "TOP")[0] == 0
    assert check(capsys, path, "--cell", "OTHER")[0] == 2
    assert run(path, "--cell", "NONE").returncode == 2


def test_crash_exits_two(tmp_path, monkeypatch):
    def broken(layout, cell):
        raise ValueError("broken")

    monkeypatch.setattr(rules, "latchup", broken)
    assert rules.main([str(draw(tmp_path, TIE + ANCHOR_METAL))]) == 2
