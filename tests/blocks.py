"""Drawing a block from its schematic and matching the two in the kit's LVS."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import cdl  # noqa: E402


def environment(folder):
    (folder / "tmp").mkdir(exist_ok=True)
    values = dict(os.environ, TMPDIR=str(folder / "tmp"), PYTHONDONTWRITEBYTECODE="1")
    values.setdefault("PDK_ROOT", "/opt/pdk")
    return values


def draw(python, folder, block, schematic=None):
    schematic = schematic or ROOT / f"spice/{block}.spice"
    return subprocess.run(
        [python, str(ROOT / f"layout/{block}.py"), "--schematic", str(schematic), "--out", str(folder / f"{block}.gds")],
        capture_output=True, text=True, env=environment(folder), timeout=300,
    )


def lvs(python, folder, block, schematic):
    netlist = folder / f"{schematic.stem}.cdl"
    assert cdl.main([str(schematic), "--out", str(netlist)]) == 0
    kit = Path(environment(folder)["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    result = subprocess.run(
        [python, str(kit), f"--layout={folder / (block + '.gds')}", f"--netlist={netlist}", f"--topcell={block}",
         f"--run_dir={folder / ('lvs_' + schematic.stem)}"],
        capture_output=True, text=True, env=environment(folder), timeout=600,
    )
    log = result.stdout + result.stderr
    assert "Netlists match" in log or "don't match" in log, f"LVS did not compare:\n{log[-2000:]}"
    return "don't match" not in log


def edited(folder, block, name, changes):
    """A copy of the schematic with some devices' lines changed, or removed where a change gives None."""
    lines = []
    for line in (ROOT / f"spice/{block}.spice").read_text().splitlines():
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
