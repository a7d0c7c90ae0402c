import re

import pytest
from blocks import ROOT, draw, edited, lvs, scale

SCHEMATIC = ROOT / "spice/ff_amp.spice"


def test_ff_amp_matches_its_schematic_and_no_other(klayout_python, tmp_path):
    result = draw(klayout_python, tmp_path, "ff_amp")
    assert result.returncode == 0, result.stderr
    assert re.search(r"ff_amp: [\d.]+ um x [\d.]+ um", result.stdout), result.stdout
    assert lvs(klayout_python, tmp_path, "ff_amp", SCHEMATIC)

    # one half of the input pair twice as wide in the schematic alone
    wider = edited(tmp_path, "ff_amp", "wider_pair", {"xinp": scale("w", 2)})
    assert not lvs(klayout_python, tmp_path, "ff_amp", wider)


def test_ff_amp_follows_the_schematic_sizes(klayout_python, tmp_path):
    # a longer R2 unit, and an output device with two more fingers, are drawn as given
    def two_more_fingers(line):
        fingers = int(re.search(r"ng=(\d+)", line)[1])
        return re.sub(r"ng=\d+", f"ng={fingers + 2}", scale("w", (fingers + 2) / fingers)(line))

    schematic = edited(tmp_path, "ff_amp", "resized", {"xr2a": scale("l", 1.2), "xout": two_more_fingers})
    result = draw(klayout_python, tmp_path, "ff_amp", schematic)
    assert result.returncode == 0, result.stderr
    assert lvs(klayout_python, tmp_path, "ff_amp", schematic)


@pytest.mark.parametrize("device, change, message", [
    ("xrz", lambda line: None, "names xrz, which the schematic does not have"),
    ("xinp", lambda line: line + "\nxextra VN1 VP VTL VSS sg13_lv_nmos w=1u l=2u", "not in the floorplan: xextra"),
    ("xrz", lambda line: re.sub(r"l=[\d.]+u", "l=236.105u", line), "does not split into"),
    ("xosa", lambda line: re.sub(r"ng=\d+", "ng=15", line), "15 fingers, which do not split into 2 parts"),
    ("xita", lambda line: line.replace(" VSS VSS ", " VSS VIN "), "an NMOS body must be VSS"),
    ("xcc", lambda line: re.sub(r"w=[\d.]+u l=[\d.]+u", "w=2u l=2u", line), "too small for its two via stacks"),
])
def test_ff_amp_refuses_a_schematic_it_cannot_draw(klayout_python, tmp_path, device, change, message):
    schematic = edited(tmp_path, "ff_amp", "changed", {device: change})
    result = draw(klayout_python, tmp_path, "ff_amp", schematic)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "ff_amp.gds").exists()


def test_ff_amp_fails_on_a_missing_schematic(klayout_python, tmp_path):
    result = draw(klayout_python, tmp_path, "ff_amp", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "ff_amp.gds").exists()
