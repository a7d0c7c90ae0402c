import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import cdl  # noqa: E402

SCHEMATIC = ROOT / "spice/ff_amp.spice"


@pytest.fixture(scope="module")
def klayout_python():
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
    if found.returncode != 0:
        pytest.fail(f"{python} has no klayout module, so the layout tests cannot run")
    if not (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2").is_dir():
        pytest.fail("no ihp-sg13g2 kit under PDK_ROOT")
    return python


def environment(folder):
    (folder / "tmp").mkdir(exist_ok=True)
    values = dict(os.environ, TMPDIR=str(folder / "tmp"), PYTHONDONTWRITEBYTECODE="1")
    values.setdefault("PDK_ROOT", "/opt/pdk")
    return values


def draw(python, folder, schematic=SCHEMATIC):
    return subprocess.run(
        [python, str(ROOT / "layout/ff_amp.py"), "--schematic", str(schematic), "--out", str(folder / "ff_amp.gds")],
        capture_output=True, text=True, env=environment(folder), timeout=300,
    )


def lvs(python, folder, schematic):
    netlist = folder / f"{schematic.stem}.cdl"
    assert cdl.main([str(schematic), "--out", str(netlist)]) == 0
    kit = Path(environment(folder)["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    result = subprocess.run(
        [python, str(kit), f"--layout={folder / 'ff_amp.gds'}", f"--netlist={netlist}", "--topcell=ff_amp",
         f"--run_dir={folder / ('lvs_' + schematic.stem)}"],
        capture_output=True, text=True, env=environment(folder), timeout=600,
    )
    log = result.stdout + result.stderr
    assert "Netlists match" in log or "don't match" in log, f"LVS did not compare:\n{log[-2000:]}"
    return "don't match" not in log


def edited(folder, name, changes):
    """A copy of the schematic with some devices' lines changed, or removed where a change gives None."""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            line = changes[words[0]](line)
            if line is None:
                continue
        lines.append(line)
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def scale(parameter, factor):
    def change(line):
        def replace(match):
            return f"{parameter}={cdl.number(match[1]) * factor * 1e6:.4f}u"
        changed = re.sub(rf"\b{parameter}=([\d.]+[a-z]*)", replace, line, count=1)
        assert changed != line
        return changed
    return change


def test_ff_amp_matches_its_schematic_and_no_other(klayout_python, tmp_path):
    result = draw(klayout_python, tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.search(r"ff_amp: [\d.]+ um x [\d.]+ um", result.stdout), result.stdout
    assert lvs(klayout_python, tmp_path, SCHEMATIC)

    # one half of the input pair twice as wide in the schematic alone
    wider = edited(tmp_path, "wider_pair", {"xinp": scale("w", 2)})
    assert not lvs(klayout_python, tmp_path, wider)


def test_ff_amp_follows_the_schematic_sizes(klayout_python, tmp_path):
    # a longer R2 unit, and an output device with two more fingers, are drawn as given
    def two_more_fingers(line):
        fingers = int(re.search(r"ng=(\d+)", line)[1])
        return re.sub(r"ng=\d+", f"ng={fingers + 2}", scale("w", (fingers + 2) / fingers)(line))

    schematic = edited(tmp_path, "resized", {"xr2a": scale("l", 1.2), "xout": two_more_fingers})
    result = draw(klayout_python, tmp_path, schematic)
    assert result.returncode == 0, result.stderr
    assert lvs(klayout_python, tmp_path, schematic)


@pytest.mark.parametrize("device, change, message", [
    ("xrz", lambda line: None, "names xrz, which the schematic does not have"),
    ("xinp", lambda line: line + "\nxextra VN1 VP VTL VSS sg13_lv_nmos w=1u l=2u", "not in the floorplan: xextra"),
    ("xrz", lambda line: re.sub(r"l=[\d.]+u", "l=236.105u", line), "does not split into"),
    ("xosa", lambda line: re.sub(r"ng=\d+", "ng=15", line), "15 fingers, which do not split into 2 parts"),
    ("xita", lambda line: line.replace(" VSS VSS ", " VSS VIN "), "an NMOS body must be VSS"),
    ("xcc", lambda line: re.sub(r"w=[\d.]+u l=[\d.]+u", "w=2u l=2u", line), "too small for its two via stacks"),
])
def test_ff_amp_refuses_a_schematic_it_cannot_draw(klayout_python, tmp_path, device, change, message):
    schematic = edited(tmp_path, "changed", {device: change})
    result = draw(klayout_python, tmp_path, schematic)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "ff_amp.gds").exists()


def test_ff_amp_fails_on_a_missing_schematic(klayout_python, tmp_path):
    result = draw(klayout_python, tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "ff_amp.gds").exists()
