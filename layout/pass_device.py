"""Pass device: pass PMOS, sense replica and bleeder dummy in one n-well inside a ring of WELL taps."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cdl import read_params  # noqa: E402
from kit import Block  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# array
FINGER_W = 10.0
PASS_ROWS = 6  # 48 fingers a row keep every P+ active within 20 um of the ring (LU.a)
SENSE_ROW = 3  # counted among the pass rows, so the replica sits near the array's centre
ROW_PITCH = 11.5
SEGMENT_GAP = 0.6

# Each row has two Metal2 straps over its fingers, its drain strap low and its source strap high.
# A pass row carries 10 mA / 6 = 1.7 mA. At 2 mA/um for Metal2 (kit LEF) that needs 0.85 um;
# 3.9 um keeps the strap's own drop under 1 mV (0.103 Ohm/sq, 38 um to the bus, current collected evenly).
DRAIN_STRAP = (1.25, 5.15)
SOURCE_STRAP = (5.6, 9.5)

# The buses collect all 10 mA: at 2 mA/um Metal3 needs 5 um. Metal3 and Metal4 in parallel,
# 8 um each, keep the drop along the 84 um bus near 3 mV against the 0.21 V the pass device needs.
BUS_W = 8.0

# gate bar and contact pads, relative to the active's bottom and top edges
BAR = (-0.72, -0.42)
BAR_METAL = (-0.70, -0.44)
PAD_POLY = (0.25, 0.55)
PAD_METAL_TOP = 0.53

RING_GAP_X = 2.0
RING_GAP_Y = 1.5
RING_W = 1.0
TAP_STRIP_GAP = 0.3


@dataclass
class Segment:
    """One PCell of a row: its finger width, the net of each source/drain column and of each gate."""

    finger_w: float
    columns: list
    gates: list
    x: float = 0.0
    column_x: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)

    @property
    def width(self):
        return 0.3 + 0.51 * len(self.gates)


def columns(count, drain):
    """Source and drain columns of count fingers between two dummies whose every terminal is on VIN."""
    return ["VIN"] + [("VIN" if index % 2 == 0 else drain) for index in range(count + 1)] + ["VIN"]


def pass_segment(count):
    if count % 2:
        raise ValueError("a pass segment needs an even number of fingers, so both ends are sources")
    return Segment(FINGER_W, columns(count, "VOUT"), ["VIN"] + ["GATE"] * count + ["VIN"])


def sense_segment(width):
    # The dummy beside the drain sits on SENSE so that no device joins SENSE to VIN.
    return Segment(width, ["VIN", "VIN", "SENSE", "SENSE"], ["VIN", "GATE", "SENSE"])


def bleeder_segment(count):
    if count % 2:
        raise ValueError("the bleeder dummy needs an even number of fingers")
    return Segment(FINGER_W, columns(count, "LEAK"), ["VIN"] * (count + 2))


class PassDevice(Block):
    def __init__(self, pass_ng, sense_w, bleeder_ng):
        super().__init__("pass_device")
        if pass_ng % (4 * PASS_ROWS):
            raise ValueError(f"pass_ng = {pass_ng} does not split into {PASS_ROWS} rows of even halves")
        per_row = pass_ng // PASS_ROWS

        # rows from the bottom: the bleeder dummy, then the pass rows
        self.rows = [("VIN", "LEAK", [bleeder_segment(bleeder_ng)])]
        for index in range(PASS_ROWS):
            if index == SENSE_ROW:
                segments = [pass_segment(per_row // 2), sense_segment(sense_w), pass_segment(per_row // 2)]
            else:
                segments = [pass_segment(per_row)]
            self.rows.append(("GATE", "VOUT", segments))

        self.widest = max(self.row_width(segments) for _, _, segments in self.rows)
        self.left, self.right = -self.widest / 2, self.widest / 2
        self.bars = {}
        self.straps = {}

    @staticmethod
    def row_width(segments):
        return sum(segment.width for segment in segments) + SEGMENT_GAP * (len(segments) - 1)

    def draw(self):
        for index, (bar_net, drain_net, segments) in enumerate(self.rows):
            self.draw_row(index * ROW_PITCH, bar_net, drain_net, segments)
        self.draw_ring()
        self.draw_buses()
        self.draw_gate_spine()
        self.draw_sense_route()

    # one row of fingers

    def draw_row(self, y0, bar_net, drain_net, segments):
        straps = {drain_net: DRAIN_STRAP, "VIN": SOURCE_STRAP}
        x = -self.row_width(segments) / 2
        bar_gates = []
        for segment in segments:
            segment.x = x
            self.draw_segment(segment, x, y0, straps, bar_net, bar_gates)
            x += segment.width + SEGMENT_GAP
        row_left, row_right = segments[0].x, x - SEGMENT_GAP

        # implant over the row, up to the dummies' gate pads
        self.rect("pSD", row_left - 0.18, y0 - 0.3, row_right + 0.18, y0 + FINGER_W + PAD_POLY[1] + 0.05)

        # gate bar under the row, contacted at every finger on it
        bar_left = min(bar_gates) - 0.15
        bar_right = max(bar_gates) + 0.15
        self.rect("GatPoly", bar_left, y0 + BAR[0], bar_right, y0 + BAR[1])
        if bar_net == "VIN":
            # the bleeder's gates join its outer source column
            first = segments[0].column_x[0]
            self.rect("Metal1", first[0], y0 + BAR_METAL[0], first[1], y0)
            bar_left = first[0]
        self.bars[y0] = (bar_net, bar_left, bar_right)
        self.rect("Metal1", bar_left, y0 + BAR_METAL[0], bar_right, y0 + BAR_METAL[1])

        self.straps[y0] = (drain_net, row_left, row_right)

    def draw_segment(self, segment, x, y0, straps, bar_net, bar_gates):
        ng = len(segment.gates)
        cell = self.pcell("pmos", model="sg13_lv_pmos", w=f"{segment.finger_w * ng:.4f}u", l="0.13u", ng=str(ng))
        self.place(cell, x, y0)
        top = segment.finger_w

        columns = sorted({(box[0], box[2]) for box in self.shapes(cell, "Metal1") if box[1] <= 0.0 and box[3] >= top})
        gates = sorted({(box[0], box[2]) for box in self.shapes(cell, "GatPoly")})
        if len(columns) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"pmos PCell gave {len(columns)} columns and {len(gates)} gates for ng = {ng}")
        segment.column_x = [(x + left, x + right) for left, right in columns]
        segment.gate_x = [(x + left, x + right) for left, right in gates]

        # source and drain columns up to their straps
        for (left, right), net in zip(segment.column_x, segment.columns):
            if net not in straps:
                continue
            low, high = straps[net]
            centre = (left + right) / 2
            if high > top:
                self.rect("Metal1", left, y0, right, y0 + high)
            self.rect("Metal1", centre - 0.105, y0 + low, centre + 0.105, y0 + high)
            self.cuts("Via1", centre - 0.095, y0 + low + 0.05, centre + 0.095, y0 + high - 0.05, spacing=0.22)

        for index, ((left, right), net) in enumerate(zip(segment.gate_x, segment.gates)):
            centre = (left + right) / 2
            if net == bar_net:
                # down to the bar, one contact each
                self.rect("GatPoly", left, y0 + BAR[1], right, y0 - 0.18)
                self.rect("Cont", centre - 0.08, y0 + BAR[0] + 0.07, centre + 0.08, y0 + BAR[0] + 0.23)
                bar_gates.append(centre)
                continue

            # dummy: gate pad above the active, tied to its own two columns
            if segment.columns[index] != net or segment.columns[index + 1] != net:
                raise ValueError(f"dummy gate on {net} between columns on {segment.columns[index:index + 2]}")
            self.rect("GatPoly", left, y0 + top, right, y0 + top + PAD_POLY[0])
            self.rect("GatPoly", centre - 0.15, y0 + top + PAD_POLY[0], centre + 0.15, y0 + top + PAD_POLY[1])
            self.rect("Cont", centre - 0.08, y0 + top + PAD_POLY[0] + 0.07, centre + 0.08, y0 + top + PAD_POLY[0] + 0.23)
            first, second = segment.column_x[index], segment.column_x[index + 1]
            self.rect("Metal1", first[0], y0 + top, second[1], y0 + top + PAD_METAL_TOP)

    # well ring, buses and ports

    @property
    def inner(self):
        top_row = (len(self.rows) - 1) * ROW_PITCH
        return (self.left - RING_GAP_X, BAR[0] - RING_GAP_Y,
                self.right + RING_GAP_X, top_row + FINGER_W + PAD_POLY[1] + RING_GAP_Y)

    @property
    def outer(self):
        left, bottom, right, top = self.inner
        return left - RING_W, bottom - RING_W, right + RING_W, top + RING_W

    def draw_ring(self):
        left, bottom, right, top = self.inner
        width, height = right - left + 2 * RING_W, top - bottom - 2 * TAP_STRIP_GAP
        # The side strips stop short of the others, because abutting strips put contacts too close (Cnt.b).
        strips = [
            (left - RING_W, bottom - RING_W, width, RING_W),
            (left - RING_W, top, width, RING_W),
            (left - RING_W, bottom + TAP_STRIP_GAP, RING_W, height),
            (right, bottom + TAP_STRIP_GAP, RING_W, height),
        ]
        for x, y, w, h in strips:
            tap = self.pcell("ntap1", w=f"{w:.3f}u", l=f"{h:.3f}u")
            self.erase_texts(tap)
            self.place(tap, x, y)

        # one closed Metal1 ring; the taps' own Metal1 stops short of their ends
        inset = 0.08
        self.rect("Metal1", left - RING_W + inset, bottom - RING_W + inset, right + RING_W - inset, bottom - inset)
        self.rect("Metal1", left - RING_W + inset, top + inset, right + RING_W - inset, top + RING_W - inset)
        self.rect("Metal1", left - RING_W + inset, bottom - RING_W + inset, left - inset, top + RING_W - inset)
        self.rect("Metal1", right + inset, bottom - RING_W + inset, right + RING_W - inset, top + RING_W - inset)
        self.label("Metal1", "WELL", (left + right) / 2, bottom - RING_W / 2)

        outer = self.outer
        self.well = (outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
        self.rect("NWell", *self.well)

    def draw_buses(self):
        outer_left, outer_bottom, outer_right, _ = self.outer
        top_strap = (len(self.rows) - 1) * ROW_PITCH + SOURCE_STRAP[1]
        exit_y = outer_bottom - 2.0
        buses = {"VIN": (outer_left, outer_left + BUS_W), "VOUT": (outer_right - BUS_W, outer_right)}
        _, _, segments = self.rows[SENSE_ROW + 1]
        sense = next(segment for segment in segments if "SENSE" in segment.columns)
        if buses["VIN"][1] + 0.6 > sense.x or sense.x + sense.width + 0.6 > buses["VOUT"][0]:
            raise ValueError("the array is too narrow for its buses and the replica's route between them")
        for net, (left, right) in buses.items():
            for layer in ("Metal3", "Metal4"):
                self.rect(layer, left, exit_y, right, top_strap)
            self.label("Metal3", net, (left + right) / 2, exit_y + 0.5)

        for y0, (drain_net, row_left, row_right) in self.straps.items():
            # source strap from the VIN bus across the row
            vin_left, vin_right = buses["VIN"]
            low, high = y0 + SOURCE_STRAP[0], y0 + SOURCE_STRAP[1]
            self.rect("Metal2", vin_left + 0.1, low, row_right, high)
            self.bus_cuts(vin_left + 0.1, low, vin_right, high)

            # drain strap across the row; VOUT lands on its bus, LEAK passes under it
            vout_left, vout_right = buses["VOUT"]
            low, high = y0 + DRAIN_STRAP[0], y0 + DRAIN_STRAP[1]
            if drain_net == "VOUT":
                self.rect("Metal2", row_left, low, vout_right - 0.1, high)
                self.bus_cuts(vout_left, low, vout_right - 0.1, high)
            else:
                self.rect("Metal2", row_left, low, outer_right + 1.0, high)
                self.label("Metal2", drain_net, outer_right + 0.5, (low + high) / 2)

    def bus_cuts(self, left, bottom, right, top):
        self.cuts("Via2", left + 0.05, bottom + 0.05, right - 0.05, top - 0.05)
        self.cuts("Via3", left + 0.05, bottom + 0.05, right - 0.05, top - 0.05)

    def draw_gate_spine(self):
        spine_right = self.left - 0.8
        spine_left = spine_right - 0.5
        gate_bars = [(y0, left) for y0, (net, left, _) in self.bars.items() if net == "GATE"]
        bottom = min(y0 for y0, _ in gate_bars) + BAR_METAL[0]
        _, _, _, inner_top = self.inner
        top = inner_top - 0.6
        self.rect("Metal1", spine_left, bottom, spine_right, top)
        for y0, left in gate_bars:
            self.rect("Metal1", spine_left, y0 + BAR_METAL[0], left, y0 + BAR_METAL[1])

        # out over the ring on Metal2
        self.rect("Metal1", spine_left, top - 0.6, spine_right, top)
        self.cuts("Via1", spine_left + 0.01, top - 0.55, spine_right - 0.01, top - 0.05)
        exit_top = self.outer[3] + 1.0
        self.rect("Metal2", spine_left, top - 0.6, spine_right, exit_top)
        self.label("Metal2", "GATE", (spine_left + spine_right) / 2, exit_top - 0.3)

    def draw_sense_route(self):
        y0 = (SENSE_ROW + 1) * ROW_PITCH
        _, _, segments = self.rows[SENSE_ROW + 1]
        sense = next(segment for segment in segments if "SENSE" in segment.columns)
        drains = [column for column, net in zip(sense.column_x, sense.columns) if net == "SENSE"]
        low, high = 0.33, 0.62
        for left, right in drains:
            centre = (left + right) / 2
            self.rect("Metal1", centre - 0.105, y0 + low, centre + 0.105, y0 + high)
            self.cuts("Via1", centre - 0.095, y0 + low + 0.05, centre + 0.095, y0 + high - 0.05)
        pad_left, pad_right = drains[0][0] - 0.1, drains[-1][1] + 0.1
        self.rect("Metal2", pad_left, y0 + low, pad_right, y0 + high)
        centre = (pad_left + pad_right) / 2
        self.cuts("Via2", centre - 0.095, y0 + low + 0.05, centre + 0.095, y0 + high - 0.05)
        exit_top = self.outer[3] + 1.0
        self.rect("Metal3", centre - 0.15, y0 + low, centre + 0.15, exit_top)
        self.label("Metal3", "SENSE", centre, exit_top - 0.3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", type=Path, default=ROOT / "spice/sizes.spice")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        params = read_params(arguments.sizes)
        pass_ng = int(round(params["pass_ng"]))
        sense_w = round(params["sense_w"] * 1e6, 3)
        block = PassDevice(pass_ng, sense_w, pass_ng // 20)
        block.draw()
    except (OSError, KeyError, ValueError) as error:
        print(f"pass_device: {error}", file=sys.stderr)
        return 1
    block.write(arguments.out)

    left, bottom, right, top = block.bbox()
    well_left, well_bottom, well_right, well_top = block.well
    area, perimeter = block.merged_area("NWell")
    print(f"pass_device: {right - left:.2f} um x {top - bottom:.2f} um; n-well {well_right - well_left:.2f} um x "
          f"{well_top - well_bottom:.2f} um, {area:.1f} um2 and {perimeter:.1f} um of perimeter")
    return 0


if __name__ == "__main__":
    sys.exit(main())
