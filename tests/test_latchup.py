import subprocess

from blocks import ROOT

# a 1 um x 1 um substrate tap at the origin and an N+ strip from x = 2 um to its given end;
# shapes are (layer, x0, x1) in um, all 1 um tall
DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sample")
for entry in sys.argv[2:]:
    layer, x0, x1 = entry.split(":")
    number, datatype = (int(value) for value in layer.split("/"))
    top.shapes(layout.layer(number, datatype)).insert(db.DBox(float(x0), 0, float(x1), 1))
layout.write(sys.argv[1])
"""

TAP = ["1/0:0:1", "14/0:0:1"]


def check(python, folder, shapes, topcell="sample"):
    gds = folder / "sample.gds"
    drawn = subprocess.run([python, "-c", DRAW, str(gds), *shapes], capture_output=True, text=True, timeout=60)
    assert drawn.returncode == 0, drawn.stderr
    return subprocess.run([python, str(ROOT / "layout/latchup.py"), str(gds), "--topcell", topcell],
                          capture_output=True, text=True, timeout=60)


def test_strip_ending_within_reach_passes(klayout_python, tmp_path):
    # far end 19.5 um from the tap's edge
    result = check(klayout_python, tmp_path, [*TAP, "1/0:2:20.5"])
    assert result.returncode == 0, result.stderr
    assert "every part of 1 N+ active shapes is within 20 um of one of 1 substrate taps" in result.stdout


def test_strip_ending_beyond_reach_fails_at_its_far_end(klayout_python, tmp_path):
    # the last 1 um lies 20 to 21 um from the tap, though the strip's near end touches the reach
    result = check(klayout_python, tmp_path, [*TAP, "1/0:2:22"])
    assert result.returncode == 1
    assert "N+ active at (21.500, 0.500) is over 20 um from a substrate tap (1.00 um x 1.00 um)" in result.stderr


def test_second_tap_beyond_the_strip_covers_it(klayout_python, tmp_path):
    result = check(klayout_python, tmp_path, [*TAP, "1/0:2:22", "1/0:23:24", "14/0:23:24"])
    assert result.returncode == 0, result.stderr
    assert "one of 2 substrate taps" in result.stdout


def test_p_active_in_a_well_is_no_substrate_tap(klayout_python, tmp_path):
    result = check(klayout_python, tmp_path, [*TAP, "1/0:2:22", "1/0:23:24", "14/0:23:24", "31/0:22.5:30"])
    assert result.returncode == 1
    assert "(21.500, 0.500)" in result.stderr


def test_n_active_in_a_well_is_not_checked(klayout_python, tmp_path):
    result = check(klayout_python, tmp_path, [*TAP, "1/0:100:110", "31/0:99:111"])
    assert result.returncode == 0, result.stderr
    assert "no N+ active outside the n-well" in result.stdout


def test_missing_cell_fails(klayout_python, tmp_path):
    result = check(klayout_python, tmp_path, [*TAP, "1/0:2:10"], topcell="other")
    assert result.returncode == 2
    assert "has no cell other" in result.stderr


def test_missing_layout_fails(klayout_python, tmp_path):
    result = subprocess.run([klayout_python, str(ROOT / "layout/latchup.py"), str(tmp_path / "absent.gds"),
                             "--topcell", "sample"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "no layout" in result.stderr


def test_garbled_layout_fails(klayout_python, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout\n")
    result = subprocess.run([klayout_python, str(ROOT / "layout/latchup.py"), str(gds), "--topcell", "sample"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "latchup:" in result.stderr
