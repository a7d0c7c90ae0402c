"""Level shift: rows of kit PCells, joined by Metal2 stubs, Metal3 tracks and Metal4 spines."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rows import cap, dummy, mos, res, run, tap  # noqa: E402


def chain(prefix, first, last):
    """A stacked current sink, each device's source on the next one's drain."""
    return [mos(f"{prefix}{index}", "d") for index in range(first, last + 1)]


# Floorplan, rows from the bottom and items from the left; sizes come from the schematic.
# R_a's two units stand on either side of R_b's, so both centroids fall on the middle unit.
ROWS = [
    [dummy("xra1"), res("xra1"), res("xrb"), res("xra2"), dummy("xra2"), res("xrxa"), res("xrxb"),
     tap("VSS"), mos("xsink", "s"), tap("VSS")],

    # VP amplifier and servo input pairs (ABBA), with their tails
    [tap("VSS"), mos("xera", "d", 0, 2), mos("xerb", "s", 0, 2), mos("xerb", "d", 1, 2), mos("xera", "s", 1, 2),
     *chain("xer", 1, 4), tap("VSS"), *chain("xer", 5, 8), tap("VSS"),
     mos("xsa", "d", 0, 2), mos("xsb", "s", 0, 2), mos("xsb", "d", 1, 2), mos("xsa", "s", 1, 2), tap("VSS"),
     *chain("xsv", 1, 8), tap("VSS")],

    # follower sinks and the preset amplifier
    [tap("VSS"), *chain("xvc", 1, 8), tap("VSS"), *chain("xfq", 1, 8), tap("VSS"), *chain("xft", 1, 8), tap("VSS"),
     mos("xfqa", "s"), mos("xat", "s"), mos("xaen", "s"), mos("xaa", "s"), mos("xab", "s"), tap("VSS"),
     mos("xacd", "d"), mos("xaco", "s"), mos("xaoc", "s"), mos("xasw", "s"), tap("VSS")],

    # servo NMOS mirror, one finger between taps
    [tap("VSS"), mos("xsnb", "d", 0, 2), tap("VSS"), mos("xsnc", "d", 0, 2), tap("VSS"),
     mos("xsnc", "d", 1, 2), tap("VSS"), mos("xsnb", "d", 1, 2), tap("VSS")],

    # PMOS on VIN
    [tap("VIN"), mos("xspa", "s"), tap("VIN"), mos("xspb", "s"), tap("VIN"), mos("xspc", "s"), tap("VIN"),
     mos("xspo", "s"), tap("VIN"), mos("xerla", "d"), mos("xerlb", "s"), mos("xfqo", "s"), mos("xfto", "s"),
     tap("VIN"), mos("xada", "d"), mos("xadb", "s"), mos("xaso", "s"), mos("xabm", "s"), tap("VIN"),
     mos("xaoa", "s"), mos("xaob", "s"), mos("xaop", "s"), mos("xwsw", "s"), tap("VIN")],

    # PMOS in wells of their own
    [tap("VIC"), mos("xsdr", "s"), tap("VIC"), tap("VINT"), mos("xsdo", "s"), tap("VINT"),
     tap("VQ"), mos("xvic", "s"), mos("xfq", "s"), tap("VQ"), tap("VPT"), mos("xft", "s"), tap("VPT")],

    [cap("xcint1", "down"), cap("xcint2", "down"), cap("xcint3", "down"), cap("xcwu", "down"), cap("xcvg", "down"), cap("xcxq", "down"), cap("xcxt", "down")],
]


if __name__ == "__main__":
    sys.exit(run("level_shift", ROWS, (), __doc__))
