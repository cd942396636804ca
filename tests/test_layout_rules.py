import contextlib
import io
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.5, y - 0.5, x + 1.5, y + 1.5)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)), (METAL["Metal1"], (x, y, x + 1, y + 1))]


# an N+ area beside a contacted ptap, so that the metal cases hold LU.b
DEVICE = tie(0, 0) + [(ACTIV, (2, 0, 4, 1))]


def write(path, shapes, cells=("core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def check(tmp_path, shapes, *options):
    path = write(tmp_path / "case.gds", shapes)
    return run(path, *options)


def run(path, *options):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = rules.main([path, *options])
    return code, out.getvalue(), err.getvalue()


def violations(output, rule):
    return int(re.search(rf"^{re.escape(rule)}: (\d+) violation", output, re.M).group(1))


def boxes(output, rule):
    line = next(text for text in output.splitlines() if text.startswith(rule + ":"))
    found = re.findall(r"\(([-\d.]+), ([-\d.]+)\)-\(([-\d.]+), ([-\d.]+)\)", line)
    return [tuple(float(value) for value in box) for box in found]


def pair(layer, width, gap, length, y=50.0):
    return [(layer, (0, y, width, y + length)), (layer, (width + gap, y, 2 * width + gap, y + length))]


# LU.b

@pytest.mark.parametrize("side", [1, -1])
def test_lu_b_distance_19_passes_and_21_fails(tmp_path, side):
    def nplus(distance):
        # a 1 um area whose far edge lies the given distance from the tie
        box = (distance, 0, distance + 1, 1) if side > 0 else (-distance, 0, 1 - distance, 1)
        return (ACTIV, box)

    code, out, _ = check(tmp_path, tie(0, 0) + [nplus(19)])
    assert (code, violations(out, "LU.b")) == (0, 0)
    code, out, _ = check(tmp_path, tie(0, 0) + [nplus(21)])
    assert (code, violations(out, "LU.b")) == (1, 1)


def test_lu_b_strip_far_end_fails_from_20_um(tmp_path):
    code, out, _ = check(tmp_path, tie(0, 0) + [(ACTIV, (6, 0, 26, 1))])
    assert (code, violations(out, "LU.b")) == (1, 1)
    left, bottom, right, top = boxes(out, "LU.b")[0]
    assert left == pytest.approx(21.0, abs=0.03)
    assert right == pytest.approx(26.0, abs=0.001)


def test_lu_b_is_euclidean_on_the_diagonal(tmp_path):
    # far corner to tie corner 13.9 * sqrt(2) = 19.66 um and 14.5 * sqrt(2) = 20.51 um
    near = [(ACTIV, (13.9, 13.9, 14.9, 14.9))]
    far = [(ACTIV, (14.5, 14.5, 15.5, 15.5))]
    assert check(tmp_path, tie(0, 0) + near)[0] == 0
    assert check(tmp_path, tie(0, 0) + far)[0] == 1


def test_lu_b_nplus_without_any_tie_is_a_violation(tmp_path):
    shapes = [(ACTIV, (0, 0, 2, 1)), (METAL["Metal1"], (0, 0, 2, 1))]
    code, out, _ = check(tmp_path, shapes)
    assert (code, violations(out, "LU.b")) == (1, 1)


def test_lu_b_ptap_without_contact_is_no_tie(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != CONT] + [(ACTIV, (2, 0, 4, 1))]
    assert check(tmp_path, shapes)[0] == 1


def test_lu_b_nwell_decides_which_areas_count(tmp_path):
    well = [(NWELL, (40, -5, 60, 10))]
    nplus_in_well = [(ACTIV, (45, 0, 47, 1))]
    code, out, _ = check(tmp_path, tie(0, 0) + well + nplus_in_well)
    assert (code, violations(out, "LU.b")) == (0, 0)

    pplus_in_well = tie(50, 0)
    nplus_beside = [(ACTIV, (30, 0, 32, 1))]
    code, out, _ = check(tmp_path, well + pplus_in_well + nplus_beside)
    assert (code, violations(out, "LU.b")) == (1, 1)


# wide-line spacing

def test_metal1_wide_lines(tmp_path):
    metal1 = METAL["Metal1"]
    code, out, _ = check(tmp_path, DEVICE + pair(metal1, 0.4, 0.21, 2))
    assert (code, violations(out, "wide-line spacing")) == (1, 1)
    assert boxes(out, "wide-line spacing")[0] == pytest.approx((0.4, 50.0, 0.61, 52.0), abs=0.0015)

    code, out, _ = check(tmp_path, DEVICE + pair(metal1, 0.4, 0.23, 2))
    assert (code, violations(out, "wide-line spacing")) == (0, 0)


def test_metal1_narrow_lines_are_not_this_rule(tmp_path):
    assert check(tmp_path, DEVICE + pair(METAL["Metal1"], 0.2, 0.21, 2))[0] == 0


def test_metal1_wide_beside_narrow_fails(tmp_path):
    metal1 = METAL["Metal1"]
    shapes = [(metal1, (0, 50, 0.4, 52)), (metal1, (0.61, 50, 0.81, 52))]
    assert check(tmp_path, DEVICE + shapes)[0] == 1


def test_metal1_run_must_pass_1_um(tmp_path):
    metal1 = METAL["Metal1"]
    assert check(tmp_path, DEVICE + pair(metal1, 0.4, 0.21, 1.0))[0] == 0
    assert check(tmp_path, DEVICE + pair(metal1, 0.4, 0.21, 1.2))[0] == 1


def test_width_threshold_differs_between_metal1_and_metal2(tmp_path):
    assert check(tmp_path, DEVICE + pair(METAL["Metal1"], 0.35, 0.21, 2))[0] == 1
    assert check(tmp_path, DEVICE + pair(METAL["Metal2"], 0.35, 0.23, 2))[0] == 0


@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_metaln_wide_lines_at_0_24(tmp_path, name):
    code, out, _ = check(tmp_path, DEVICE + pair(METAL[name], 0.4, 0.23, 2))
    assert (code, violations(out, "wide-line spacing")) == (1, 1)
    assert f"M{name[-1]}.e" in out


def test_metal2_spacing_and_narrow_lines(tmp_path):
    metal2 = METAL["Metal2"]
    assert check(tmp_path, DEVICE + pair(metal2, 0.4, 0.25, 2))[0] == 0
    assert check(tmp_path, DEVICE + pair(metal2, 0.2, 0.23, 2))[0] == 0


def test_metal3_very_wide_lines_need_0_6(tmp_path):
    metal3 = METAL["Metal3"]
    code, out, _ = check(tmp_path, DEVICE + pair(metal3, 10.5, 0.5, 12))
    assert (code, violations(out, "wide-line spacing")) == (1, 1)
    assert "M3.f" in out
    assert check(tmp_path, DEVICE + pair(metal3, 10.5, 0.61, 12))[0] == 0
    assert check(tmp_path, DEVICE + pair(metal3, 10.5, 0.5, 9))[0] == 0


def test_topmetal2_wide_lines_need_5(tmp_path):
    topmetal2 = METAL["TopMetal2"]
    code, out, _ = check(tmp_path, DEVICE + pair(topmetal2, 6, 4.9, 60))
    assert (code, violations(out, "wide-line spacing")) == (1, 1)
    assert "TM2.bR" in out
    assert check(tmp_path, DEVICE + pair(topmetal2, 6, 5.1, 60))[0] == 0
    assert check(tmp_path, DEVICE + pair(topmetal2, 6, 4.9, 45))[0] == 0
    assert check(tmp_path, DEVICE + pair(topmetal2, 4.5, 4.9, 60))[0] == 0


def test_topmetal2_under_inductor_is_not_wide(tmp_path):
    shapes = DEVICE + pair(METAL["TopMetal2"], 6, 4.9, 60) + [(IND, (-1, 49, 20, 111))]
    assert check(tmp_path, shapes)[0] == 0


# inputs

def test_missing_gds_exits_2(tmp_path):
    result = subprocess.run([sys.executable, RULES, str(tmp_path / "absent.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such file" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 8])
def test_garbage_exits_2(tmp_path, content):
    path = tmp_path / "garbage.gds"
    path.write_bytes(content)
    assert run(str(path))[0] == 2


def test_truncated_gds_exits_2(tmp_path):
    whole = tmp_path / "whole.gds"
    write(whole, DEVICE)
    data = whole.read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[:len(data) // 2])
    assert run(str(path))[0] == 2


def test_top_cell_must_be_single_or_named(tmp_path):
    path = write(tmp_path / "two.gds", DEVICE, cells=("core", "other"))
    assert run(path)[0] == 2
    assert run(path, "--top", "core")[0] == 0
    assert run(path, "--top", "absent")[0] == 2


def test_layout_without_activ_or_metal1_exits_2(tmp_path):
    assert check(tmp_path, pair(METAL["Metal1"], 0.4, 0.23, 2))[0] == 2
    no_metal1 = [shape for shape in DEVICE if shape[0] != METAL["Metal1"]]
    assert check(tmp_path, no_metal1)[0] == 2
