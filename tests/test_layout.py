import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import cdl  # noqa: E402

EXPECTED_BLOCK = """\
.SUBCKT sample VDD VSS IN OUT BODY
Mpair OUT IN VDD BODY sg13_lv_pmos w=30u l=0.13u ng=12 m=1
Msink OUT IN VSS VSS sg13_lv_nmos w=1u l=5u m=1 ng=1
Rres OUT mid VSS rppd w=0.5u l=20u m=1 b=0
Ccap mid VSS cap_cmim w=5u l=5u m=1
.ENDS
"""


# schematic to CDL

def test_numbers_and_expressions():
    assert cdl.number("1meg") == pytest.approx(1e6)
    assert cdl.number("1m") == pytest.approx(1e-3)
    assert cdl.number("10u") == pytest.approx(1e-5)
    assert cdl.number("2.5e-3") == pytest.approx(2.5e-3)
    assert cdl.number("130n") == pytest.approx(1.3e-7)
    assert cdl.evaluate("{floor(29/10)*2}", {}) == 4
    assert cdl.evaluate("{r2a*3u}", {"r2a": 2}) == pytest.approx(6e-6)
    assert cdl.evaluate("{a-b}", {"a": 1, "b": 3}) == -2


def test_block_converts_with_included_sizes(tmp_path):
    out = tmp_path / "sample.cdl"
    assert cdl.main([str(CASES / "cdl_block.spice"), "--out", str(out)]) == 0
    assert out.read_text() == EXPECTED_BLOCK


def test_params_given_first_are_overridden_by_the_schematic(tmp_path):
    extra = tmp_path / "extra.spice"
    extra.write_text(".param fingers = 4\n.param other = 1\n")
    params = cdl.read_params(extra, CASES / "cdl_block.spice")
    assert params["fingers"] == 12
    assert params["other"] == 1
    assert params["long_l"] == pytest.approx(5e-6)


@pytest.mark.parametrize("line, message", [
    ("xpair OUT IN VDD BODY sg13_lv_pmos w={missing*2u} l=0.13u", "unknown parameter"),
    ("xpair OUT IN VDD BODY sg13_lv_pmos w={fingers*2u l=0.13u", "unbalanced"),
    ("xpair OUT IN VDD BODY nfet_made_up w=1u l=0.13u", "not a kit device"),
    ("xpair OUT IN VDD sg13_lv_pmos w=1u l=0.13u", "takes 4 nodes"),
    ("xpair OUT IN VDD BODY sg13_lv_pmos w=1u l=0.13u ng={fingers/5}", "not a whole number"),
    ("xpair OUT IN VDD BODY sg13_lv_pmos l=0.13u", "has no w"),
    (".option gmin=1e-15", "unexpected control line"),
])
def test_garbled_lines_fail(line, message):
    text = f".param fingers = 12\n.subckt bad A B\n{line}\n.ends bad\n"
    with pytest.raises(cdl.NetlistError, match=message):
        cdl.to_cdl(text, {"fingers": 12})


@pytest.mark.parametrize("text, message", [
    (".subckt open A B\nxr A B A rppd w=0.5u l=2u\n", "has no .ends"),
    ("xr A B A rppd w=0.5u l=2u\n", "outside any .subckt"),
    (".ends\n", "without .subckt"),
    ("* nothing here\n", "no .subckt"),
    ("+ w=1u\n", "nothing to continue"),
])
def test_garbled_structure_fails(text, message):
    with pytest.raises(cdl.NetlistError, match=message):
        cdl.to_cdl(text, {})


def test_missing_include_or_schematic_fails_and_writes_nothing(tmp_path):
    schematic = tmp_path / "block.spice"
    schematic.write_text(".include nowhere.spice\n.subckt block A B\nxr A B A rppd w=0.5u l=2u\n.ends\n")
    out = tmp_path / "block.cdl"
    assert cdl.main([str(schematic), "--out", str(out)]) == 1
    assert cdl.main([str(tmp_path / "absent.spice"), "--out", str(out)]) == 1
    assert not out.exists()


# the pass device's layout script, in the Python that has the kit's PCells

def draw(python, folder, pass_ng):
    (folder / "tmp").mkdir(exist_ok=True)
    sizes = folder / "sizes.spice"
    sizes.write_text(f".param pass_ng = {pass_ng}\n.param sense_w = 0.96u\n")
    environment = dict(os.environ, TMPDIR=str(folder / "tmp"), PYTHONDONTWRITEBYTECODE="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return subprocess.run(
        [python, str(ROOT / "layout/pass_device.py"), "--sizes", str(sizes), "--out", str(folder / "pass_device.gds")],
        capture_output=True, text=True, env=environment, timeout=120,
    )


def lvs(python, folder, netlist):
    run = folder / f"lvs_{netlist.stem}"
    environment = dict(os.environ, TMPDIR=str(folder / "tmp"), PYTHONDONTWRITEBYTECODE="1")
    kit = Path(environment.setdefault("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    result = subprocess.run(
        [python, str(kit), f"--layout={folder / 'pass_device.gds'}", f"--netlist={netlist}",
         "--topcell=pass_device", f"--run_dir={run}"],
        capture_output=True, text=True, env=environment, timeout=300,
    )
    log = result.stdout + result.stderr
    assert "Netlists match" in log or "don't match" in log, f"LVS did not compare:\n{log[-2000:]}"
    return "don't match" not in log


def test_pass_device_follows_the_sizes(klayout_python, tmp_path):
    # 96 fingers: rows of 16, the replica's row split in halves of 8, and a 4-finger bleeder dummy
    result = draw(klayout_python, tmp_path, 96)
    assert result.returncode == 0, result.stderr
    match = re.search(r"n-well ([\d.]+) um x ([\d.]+) um", result.stdout)
    assert match, result.stdout
    # widest row: 2 x (0.3 + 0.51 x 10) + (0.3 + 0.51 x 3) + 2 x 0.6 = 13.83 um, plus 2 x 3.5 um of ring
    assert float(match[1]) == pytest.approx(20.83, abs=0.01)
    assert float(match[2]) == pytest.approx(86.27, abs=0.01)

    # the schematic at the same sizes matches; at the project's sizes it must not
    schematic = tmp_path / "pass_device.spice"
    shutil.copy(ROOT / "spice/pass_device.spice", schematic)
    assert cdl.main([str(schematic), "--out", str(tmp_path / "small.cdl")]) == 0
    assert cdl.main([str(ROOT / "spice/pass_device.spice"), "--out", str(tmp_path / "project.cdl")]) == 0
    assert lvs(klayout_python, tmp_path, tmp_path / "small.cdl")
    assert not lvs(klayout_python, tmp_path, tmp_path / "project.cdl")


@pytest.mark.parametrize("pass_ng, message", [
    (48, "too narrow"),
    (50, "does not split"),
    (60, "does not split"),
    (72, "even number of fingers"),
])
def test_pass_device_refuses_fingers_it_cannot_split(klayout_python, tmp_path, pass_ng, message):
    # 60 gives rows of 10, whose halves beside the replica would end on a drain;
    # 72 gives the bleeder dummy 3 fingers
    result = draw(klayout_python, tmp_path, pass_ng)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "pass_device.gds").exists()


def test_render_writes_a_png_of_the_layout_shape(klayout_python, tmp_path):
    result = draw(klayout_python, tmp_path, 96)
    assert result.returncode == 0, result.stderr
    picture = tmp_path / "pass_device.png"
    environment = dict(os.environ, TMPDIR=str(tmp_path / "tmp"), PYTHONDONTWRITEBYTECODE="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    rendered = subprocess.run(
        [klayout_python, str(ROOT / "layout/render.py"), str(tmp_path / "pass_device.gds"),
         "--out", str(picture), "--width", "100"],
        capture_output=True, text=True, env=environment, timeout=120,
    )
    assert rendered.returncode == 0, rendered.stderr
    header = picture.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    # the block is about four times as tall as it is wide
    assert width == 100
    assert 300 < height < 450

    missing = subprocess.run(
        [klayout_python, str(ROOT / "layout/render.py"), str(tmp_path / "absent.gds"), "--out", str(tmp_path / "no.png")],
        capture_output=True, text=True, env=environment, timeout=120,
    )
    assert missing.returncode != 0
    assert not (tmp_path / "no.png").exists()
