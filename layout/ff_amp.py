"""Feed-forward amplifier: rows of kit PCells, joined by Metal2 stubs, Metal3 tracks and Metal4 spines."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rows import cap, mos, res, run, tap  # noqa: E402

# Floorplan, rows from the bottom and items from the left; sizes come from the schematic.
# The twelve gain-network units stand side by side with R2's, R1's and R_par's centroids within
# a quarter unit of the array's centre, the best that whole units allow; r_T and r_ff follow.
# Every part of each NMOS lies within 20 um of a substrate tap (latch-up rule LU.b), so the
# input pair and the clamps' split devices have taps between their halves.
ROWS = [
    [res("xrp1"), res("xr2a"), res("xr2b"), res("xr1a", reverse=True), res("xr1b"),
     res("xr2c"), res("xr2d"), res("xr2e"), res("xr2f"), res("xr2g"), res("xr1c"), res("xrp2"),
     tap("VQ"), mos("xrt", "s"), mos("xrff", "s"), mos("xtd", "s"), tap("VQ"), cap("xcf", "up")],

    # output sink, tails and input pair (ABBA)
    [tap("VSS"), mos("xosa", "s", 0, 2), tap("VSS"), mos("xosa", "s", 1, 2), mos("xos2", "s"), mos("xos1", "s"),
     tap("VSS"), mos("xit2", "s"), mos("xit1", "s"),
     mos("xinp", "d", 0, 2), mos("xinm", "s", 0, 2), tap("VSS"), mos("xinm", "d", 1, 2), mos("xinp", "s", 1, 2),
     mos("xita", "s"), *(mos(f"xit{index}", "d") for index in range(3, 7)), tap("VSS"),
     *(mos(f"xtb{index}", "d") for index in range(1, 9)), tap("VSS")],

    # load pair (ABBA), output device and the clamps' PMOS, in one VIN well
    [tap("VIN"), mos("xld", "d", 0, 2), mos("xlo", "s", 0, 2), mos("xlo", "d", 1, 2), mos("xld", "s", 1, 2),
     tap("VIN"), mos("xout", "s"), tap("VIN"),
     mos("xcbd", "s"), mos("xcut", "s"), mos("xcud", "d"), mos("xcuo", "s"), tap("VIN"),
     mos("xclt", "s"), mos("xcld", "d"), mos("xclm", "s"), tap("VIN")],

    # upper clamp and the threshold line
    [tap("VSS"), mos("xcub", "d", 0, 2), tap("VSS"), mos("xcua", "d"), tap("VSS"), mos("xcub", "s", 1, 2),
     tap("VSS"),
     *(mos(f"xcu{index}", "d") for index in range(1, 9)), tap("VSS"),
     *(mos(f"xcb{index}", "d") for index in range(1, 9)), tap("VSS")],

    # lower clamp and its output mirror
    [tap("VSS"), mos("xcla", "d", 0, 2), tap("VSS"), mos("xclb", "d"), tap("VSS"), mos("xcla", "s", 1, 2),
     tap("VSS"),
     *(mos(f"xcl{index}", "d") for index in range(1, 9)), tap("VSS"),
     mos("xeld", "s"), mos("xelo", "s"), tap("VSS")],

    # Miller network and the lower clamp's capacitor
    [cap("xcc", "down"), res("xrz", "bottom", count=10), cap("xccl", "down")],
]

# The gain network's tap sees about 200 kOhm, where 10 fF costs about a degree of phase margin.
# Its tracks take a line of their own with a free line on either side, and its spine keeps two
# pitches from the others.
QUIET = {"VM", "VMI"}


if __name__ == "__main__":
    sys.exit(run("ff_amp", ROWS, QUIET, __doc__))
