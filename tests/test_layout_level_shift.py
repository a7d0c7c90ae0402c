import re

import pytest
from blocks import ROOT, draw, edited, lvs, scale


def test_level_shift_matches_its_schematic_and_no_other(klayout_python, tmp_path):
    result = draw(klayout_python, tmp_path, "level_shift")
    assert result.returncode == 0, result.stderr
    assert re.search(r"level_shift: [\d.]+ um x [\d.]+ um", result.stdout), result.stdout
    assert lvs(klayout_python, tmp_path, "level_shift", ROOT / "spice/level_shift.spice")

    # R_b a tenth longer than the R_a units in the schematic alone
    longer = edited(tmp_path, "level_shift", "longer_rb", {"xrb": scale("l", 1.1)})
    assert not lvs(klayout_python, tmp_path, "level_shift", longer)


@pytest.mark.parametrize("device, change, message", [
    ("xsink", lambda line: None, "names xsink, which the schematic does not have"),
    ("xsa", lambda line: re.sub(r"ng=\d+", "ng=3", line), "3 fingers, which do not split into 2 parts"),
    ("xcint1", lambda line: line + "\nxcextra VINT VSS cap_cmim w=8u l=8u", "not in the floorplan: xcextra"),
])
def test_level_shift_refuses_a_schematic_it_cannot_draw(klayout_python, tmp_path, device, change, message):
    schematic = edited(tmp_path, "level_shift", "changed", {device: change})
    result = draw(klayout_python, tmp_path, "level_shift", schematic)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "level_shift.gds").exists()
