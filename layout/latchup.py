"""Substrate taps near every part of each N+ active outside the n-well (the kit's latch-up rule LU.b)."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
REACH_UM = 20.0


def far_parts(path, topcell, reach=REACH_UM):
    """The parts of N+ active outside the n-well further than reach from a substrate tap, and the counts checked."""
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(topcell):
        raise ValueError(f"{path} has no cell {topcell}")
    top = layout.cell(topcell)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    # The kit's deck keeps an N+ active whole when any part of it touches the sized taps, but the
    # rule bounds the space from every part, so the parts left over are reported.
    outside = region(ACTIV) - region(NWELL)
    taps = outside & region(PSD)
    active = outside - region(PSD)
    far = active - taps.sized(round(reach / layout.dbu))
    to_um = db.CplxTrans(layout.dbu)
    return [box.transformed(to_um) for box in (polygon.bbox() for polygon in far.each())], active.count(), taps.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--topcell", required=True)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        print(f"latchup: no layout {arguments.gds}", file=sys.stderr)
        return 2
    try:
        parts, active, taps = far_parts(arguments.gds, arguments.topcell)
    except (RuntimeError, ValueError) as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2

    name = arguments.topcell
    if parts:
        for box in parts:
            print(f"{name}: N+ active at ({box.center().x:.3f}, {box.center().y:.3f}) is over {REACH_UM:g} um "
                  f"from a substrate tap ({box.width():.2f} um x {box.height():.2f} um)", file=sys.stderr)
        return 1
    if active == 0:
        print(f"{name}: no N+ active outside the n-well")
    else:
        print(f"{name}: every part of {active} N+ active shapes is within {REACH_UM:g} um of one of {taps} substrate taps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
