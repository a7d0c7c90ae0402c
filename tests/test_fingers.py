import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402
from cdl import NetlistError  # noqa: E402


def test_each_group_keeps_its_own_width_and_areas():
    text = fingers.join_fingers((CASES / "extracted_fingers.spice").read_text())
    lines = [line.split() for line in text.splitlines() if line.startswith("Xf")]
    assert len(lines) == 3
    by_width = {}
    for words in lines:
        sizes = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
        by_width[(tuple(words[1:4]), sizes["ng"])] = sizes

    pair = by_width[(("A", "G", "B"), 4)]
    assert pair["w"] == pytest.approx(40e-6)
    assert pair["l"] == pytest.approx(0.13e-6)
    # X1 and X3 are turned round, so their drain area joins the B side
    assert pair["ad"] == pytest.approx(4 * 1.9e-12)
    assert pair["as"] == pytest.approx(4 * 1.0e-12)
    assert pair["pd"] == pytest.approx(4 * 10.38e-6)
    assert pair["ps"] == pytest.approx(4 * 6e-6)
    assert pair["pre_layout"] == 0

    odd = by_width[(("A", "G", "B"), 1)]
    assert odd["w"] == pytest.approx(0.96e-6)
    assert odd["ad"] == pytest.approx(0.2e-12)

    dummy = by_width[(("B", "B", "B"), 1)]
    assert dummy["ad"] == pytest.approx(1.5e-12)
    assert dummy["as"] == pytest.approx(1.5e-12)
    assert dummy["pd"] == pytest.approx(10e-6)


def test_other_lines_pass_through():
    text = fingers.join_fingers((CASES / "extracted_fingers.spice").read_text())
    assert "Cw0 A G 1.5e-15" in text
    assert "Rsubstrate untied_substrate 0 1m" in text
    assert text.splitlines()[0] == ".subckt sample A B G W"
    assert text.splitlines()[-1] == ".ends sample"


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt s A B G W\nX0 A G B W sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u nrd=2\n.ends s\n", "nrd"),
        (".subckt s A B G W\nX0 A G B W sg13_lv_pmos ad=1p pd=1u ps=1u w=1u l=0.13u\n.ends s\n", "no as"),
        (".subckt s A B G W\nX0 A G B W sg13_lv_pmos ad=1p pd=1u as=x1p ps=1u w=1u l=0.13u\n.ends s\n", "not a number"),
        (".subckt s A B G W\nX0 A G B W sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u\n", "no .ends"),
        (".ends s\n", ".ends without"),
    ],
)
def test_garbled_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        fingers.join_fingers(text)


def test_command_fails_on_a_missing_file(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_joined_device_carries_the_fingers_current(tmp_path):
    """The four fingers and their joined device, in the kit's models, draw the same current."""
    ngspice = shutil.which("ngspice")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if ngspice is None or not kit.is_dir():
        pytest.fail("ngspice or the ihp-sg13g2 kit is missing, so the joined device cannot be simulated")

    original = (CASES / "extracted_fingers.spice").read_text()
    (tmp_path / "fingers.spice").write_text(original)
    (tmp_path / "joined.spice").write_text(fingers.join_fingers(original))
    osdi = [line for line in (kit / ".spiceinit").read_text().splitlines() if line.startswith("osdi")]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(osdi) + "\n")
    # the joined file holds its own .subckt sample, so rename it for the second copy
    (tmp_path / "joined.spice").write_text(fingers.join_fingers(original).replace("sample", "joined_sample"))
    deck = f"""joined fingers against Magic's fingers
.lib {kit}/models/cornerMOSlv.lib mos_tt
.include fingers.spice
.include joined.spice
va a 0 1.2
vb1 b1 0 0.9
vb2 b2 0 0.9
vg g 0 0.5
vw w 0 1.0
x1 a b1 g w sample
x2 a b2 g w joined_sample
.control
op
print i(vb1) i(vb2)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.parents[2]), PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=environment)
    currents = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("i(vb1)", "i(vb2)"):
            currents[words[0]] = float(words[1])
    assert set(currents) == {"i(vb1)", "i(vb2)"}, result.stdout + result.stderr
    assert abs(currents["i(vb1)"]) > 1e-4
    assert currents["i(vb2)"] == pytest.approx(currents["i(vb1)"], rel=1e-6)


def strip_lines(text):
    return sorted(line.split() for line in text.splitlines() if line.startswith("Xr"))


def test_strips_in_series_become_one_resistor():
    lines = strip_lines(fingers.join_series((CASES / "extracted_strips.spice").read_text()))
    resistors = {tuple(sorted(words[1:3])): words for words in lines}
    # A to B through n1 and n2 is 100 um; B is a port, and n3 joins two widths
    assert set(resistors) == {("A", "B"), ("B", "C"), ("C", "n3"), ("D", "n3")}
    assert float(resistors[("A", "B")][6].split("=")[1]) == pytest.approx(100e-6)
    assert float(resistors[("B", "C")][6].split("=")[1]) == pytest.approx(40e-6)
    assert resistors[("C", "n3")][5] == "w=1e-06"
    assert all(words[3] == "SUB" and words[7] == "b=0" for words in lines)


def test_capacitors_on_joints_go_half_to_each_end():
    text = fingers.join_series((CASES / "extracted_strips.spice").read_text())
    text = text[:text.index(".ends strips")]
    capacitors = {}
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0) + float(words[3])
    assert capacitors[("A", "SUB")] == pytest.approx(2e-16)
    assert capacitors[("B", "SUB")] == pytest.approx(2e-16)
    assert capacitors[("A", "C")] == pytest.approx(1e-16)
    assert capacitors[("B", "C")] == pytest.approx(1e-16)
    # n1 to n2 lies inside one chain, so half of it spans the chain and the rest is dropped
    assert capacitors[("A", "B")] == pytest.approx(0.5e-16)
    assert "n1" not in text and "n2" not in text


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt s A B\nX0 A B 0 rppd l=40u w=0.5u b=1\n.ends s\n", "bends"),
        (".subckt s A B\nX0 A B 0 rppd l=40u w=0.5u\n.ends s\n", "not w, l and b"),
        (".subckt s A B\nX0 A B 0 rppd l=4x0u w=0.5u b=0\n.ends s\n", "not a number"),
        (".subckt s A B\nX0 n2 n1 0 rppd l=40u w=0.5u b=0\nX1 n1 n2 0 rppd l=40u w=0.5u b=0\n.ends s\n", "ring"),
        (".subckt s A B\nX0 A B 0 rppd l=40u w=0.5u b=0\n", "no .ends"),
    ],
)
def test_garbled_strips_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        fingers.join_series(text)


def test_long_chain_keeps_a_joint_between_sections():
    text = fingers.join_series((CASES / "extracted_strips.spice").read_text(), section_length=85e-6)
    resistors = {tuple(sorted(words[1:3])): float(words[6].split("=")[1]) for words in strip_lines(text)}
    # 40 + 40 um fit in one section and the 20 um strip starts the next, so n2 stays
    assert resistors[("A", "n2")] == pytest.approx(80e-6)
    assert resistors[("B", "n2")] == pytest.approx(20e-6)
    assert "n1" not in text
    capacitors = [line.split() for line in text.splitlines() if line.startswith("C")]
    to_n2 = sum(float(words[3]) for words in capacitors if "n2" in words[1:3] and "SUB" in words[1:3])
    assert to_n2 == pytest.approx(2e-16)


def capacitor_totals(text):
    totals = {}
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            pair = tuple(sorted(words[1:3]))
            totals[pair] = totals.get(pair, 0) + float(words[3])
    return totals


def test_small_couplings_go_to_ground_and_parallel_ones_add():
    text = fingers.decouple((CASES / "extracted_strips.spice").read_text())
    coupled = text[text.index(".subckt coupled"):]
    totals = capacitor_totals(coupled)
    assert totals[("A", "B")] == pytest.approx(0.5e-15)
    assert totals[("A", "VSS")] == pytest.approx(1.05e-15)
    assert totals[("B", "VSS")] == pytest.approx(0.07e-15)
    assert len([line for line in coupled.splitlines() if line.startswith("C")]) == len(totals)


def test_block_without_ground_port_keeps_its_capacitors():
    text = fingers.decouple((CASES / "extracted_strips.spice").read_text())
    strips = text[text.index(".subckt strips"):text.index(".ends strips")]
    assert capacitor_totals(strips)[("SUB", "n1")] == pytest.approx(4e-16)
    assert "C2 n1 n2 1e-16" in strips


def test_garbled_capacitor_fails():
    with pytest.raises(NetlistError, match="capacitor"):
        fingers.decouple(".subckt s A VSS\nC0 A VSS 1f m=2\n.ends s\n")
    with pytest.raises(NetlistError, match="not a number"):
        fingers.decouple(".subckt s A VSS\nC0 A VSS x1\n.ends s\n")
