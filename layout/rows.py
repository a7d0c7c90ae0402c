"""Rows of kit PCells, joined by Metal1 links, Metal2 stubs, Metal3 tracks and Metal4 spines."""

import argparse
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cdl import NetlistError, evaluate, logical_lines, read_params, split_assignments  # noqa: E402
from kit import GRID, Block  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def mos(name, first="s", part=0, parts=1):
    """A MOS, or one of its equal parts; first names the terminal of the leftmost column."""
    return ("mos", name, first, part, parts)


def res(name, enter="top", part=0, parts=1, reverse=False, count=None):
    """An rppd, or one of its equal parts, as segments in serpentine order entering on the given side."""
    return ("res", name, enter, part, parts, reverse, count)


def dummy(name, net="VSS"):
    """One segment of an rppd's shape with both ends on net; the kit's LVS drops it as shorted."""
    return ("res", name, "top", 0, 1, False, None, net)


def cap(name, side):
    return ("cap", name, side)


def tap(net):
    return ("tap", net)


# rppd segments near 40 um long, so a 393.5 um unit is ten
SEGMENT_L = 40.0
RES_SPLIT = 0.5  # SalBlocks of segments of different lengths 0.42 um apart (Sal.b)

ITEM_GAP = 0.6
WELL_GAP = 2.0  # n-wells of different nets 1.8 um apart, and N+ active kept clear of a well
CAP_GAP = 1.0
TAP_W, TAP_L = 1.0, 2.0  # 1 um wide for NBL.a

# Metal2 stubs, Metal3 tracks and Metal4 spines are 0.3 um wide, so a 0.19 um via at a crossing
# is enclosed by 0.055 um on every side. A 0.3 um wire carries a few hundred microamperes.
WIRE = 0.3
PITCH = 0.6
MARGIN = 0.6

# gate bar under the active, contact pad above a source or drain column (from the active's edges)
BAR = (-0.72, -0.42)
BAR_METAL = (-0.70, -0.44)
BAR_MIN = 0.4
PAD = (-0.2, 0.45)
LINK = (0.1, 0.45)
CAP_STACK = 2.2  # via stacks this far outside the MIM, clear of the Metal5 plate


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    values: dict


def read_schematic(path, sizes=None):
    """Ports and kit devices of the one subcircuit in a hand-written netlist."""
    params = read_params(*([sizes] if sizes else []), path)
    ports, devices = None, {}
    for line in logical_lines(Path(path).read_text()):
        words = split_assignments(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise NetlistError(f"{path}: more than one subcircuit")
            ports = words[2:]
            continue
        if keyword.startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        values = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                values[key.lower()] = evaluate(value, params)
        if len(positional) < 3:
            raise NetlistError(f"{path}: cannot read {line}")
        devices[words[0]] = Device(words[0], positional[-1].lower(), positional[:-1], values)
    if ports is None:
        raise NetlistError(f"{path}: no .subckt")
    return ports, devices


def segment_count(length, target):
    """The number of equal segments on the grid nearest to length / target.

    Neighbouring segments must be of one length, because a step of even one grid between their
    SalBlock edges is a notch beside the other's poly (Sal.d); LVS compares the summed length exactly.
    """
    steps = round(length / GRID)
    counts = [count for count in range(1, steps + 1) if steps % count == 0]
    return min(counts, key=lambda count: (abs(count - length / target), count))


@dataclass
class Terminal:
    net: str
    x: float  # in the row's frame once the item is placed
    side: str  # "up" or "down"
    kind: str  # "column", "bar", "head" or "plate"
    land: float  # y of the via to the stub
    band: tuple  # Metal1 that a link to a neighbour runs in


@dataclass
class Item:
    kind: str
    left: float
    right: float
    bottom: float
    top: float
    well: str = None
    terminals: list = field(default_factory=list)
    shapes: list = field(default_factory=list)  # (layer, x1, y1, x2, y2)
    cells: list = field(default_factory=list)  # (cell, x, y)
    x: float = 0.0

    def shift(self, dx):
        self.x = dx
        for terminal in self.terminals:
            terminal.x += dx


class RowBlock(Block):
    """A block drawn from a floorplan of rows; nets in quiet get tracks and spines kept apart."""

    def __init__(self, name, ports, devices, floorplan, quiet=()):
        super().__init__(name)
        self.quiet = set(quiet)
        self.ports = ports
        self.devices = devices
        self.placed = {}
        self.rows = []
        for entries in floorplan:
            self.rows.append(self.place_row([self.item(entry) for entry in entries]))
        missing = sorted(set(devices) - set(self.placed))
        if missing:
            raise ValueError(f"devices of the schematic not in the floorplan: {', '.join(missing)}")
        for name, (count, parts) in self.placed.items():
            if sorted(parts) != list(range(count)):
                raise ValueError(f"{name} is placed as parts {sorted(parts)} of {count}")

    def device(self, name, model_prefix):
        if name not in self.devices:
            raise ValueError(f"the floorplan names {name}, which the schematic does not have")
        device = self.devices[name]
        if not device.model.startswith(model_prefix):
            raise ValueError(f"{name} is a {device.model}, not a {model_prefix}")
        return device

    def mark(self, name, count, parts):
        self.placed.setdefault(name, (count, []))[1].extend(parts)

    # items

    def item(self, entry):
        kind = entry[0]
        if kind == "mos":
            return self.mos_item(*entry[1:])
        if kind == "res":
            return self.res_items(*entry[1:])
        if kind == "cap":
            return self.cap_item(*entry[1:])
        return self.tap_item(entry[1])

    def mos_item(self, name, first, part, parts):
        device = self.device(name, "sg13_lv_")
        drain, gate, source, body = device.nodes
        fingers = int(round(device.values.get("ng", 1)))
        width = device.values["w"] * 1e6
        length = device.values["l"] * 1e6
        if fingers % parts == 0:
            fingers //= parts
        elif fingers != 1:
            raise ValueError(f"{name} has {fingers} fingers, which do not split into {parts} parts")
        width /= parts
        self.mark(name, parts, [part])

        pmos = device.model.endswith("pmos")
        if not pmos and body != "VSS":
            raise ValueError(f"{name}: an NMOS body must be VSS, the substrate")
        cell = self.pcell("pmos" if pmos else "nmos", model=device.model, w=f"{width:.4f}u", l=f"{length:.4f}u",
                          ng=str(fingers))
        # A finger under 0.3 um gets wider contact regions, so the active's top is taken from the cell.
        top = max(box[3] for box in self.shapes(cell, "Activ"))
        columns = sorted({(box[0] + box[2]) / 2 for box in self.shapes(cell, "Metal1")
                          if box[1] <= 0.05 and box[3] >= top - 0.05})
        gates = sorted({(box[0], box[2]) for box in self.shapes(cell, "GatPoly")})
        poly_bottom = min(box[1] for box in self.shapes(cell, "GatPoly"))
        if len(columns) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"{name}: the PCell gave {len(columns)} columns and {len(gates)} gates")

        box = cell.bbox()
        item = Item("mos", box.left / 1000, box.right / 1000, BAR[0], max(box.top / 1000, top + PAD[1]),
                    well=body if pmos else None)
        item.cells.append((cell, 0.0, 0.0))
        order = [source, drain] if first == "s" else [drain, source]
        for index, x in enumerate(columns):
            item.shapes.append(("Metal1", x - 0.105, top + PAD[0], x + 0.105, top + PAD[1]))
            item.terminals.append(Terminal(order[index % 2], x, "up", "column", top + (LINK[0] + LINK[1]) / 2,
                                           (top + LINK[0], top + LINK[1])))

        # gate bar, contacted under every finger
        for left, right in gates:
            centre = (left + right) / 2
            item.shapes.append(("GatPoly", left, BAR[1], right, poly_bottom))
            item.shapes.append(("Cont", centre - 0.08, BAR[0] + 0.07, centre + 0.08, BAR[0] + 0.23))
        # Gates shorter than 0.4 um get a wider bar, to enclose their contacts and give its Metal1 the minimum area.
        bar_left = min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - BAR_MIN / 2)
        bar_right = max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + BAR_MIN / 2)
        item.shapes.append(("GatPoly", bar_left, BAR[0], bar_right, BAR[1]))
        item.shapes.append(("Metal1", bar_left, BAR_METAL[0], bar_right, BAR_METAL[1]))
        item.terminals.append(Terminal(gate, (bar_left + bar_right) / 2, "down", "bar", sum(BAR_METAL) / 2, BAR_METAL))
        return item

    def res_items(self, name, enter, part, parts, reverse, count, dummy=None):
        device = self.device(name, "rppd")
        first_node, last_node = device.nodes[:2]
        length = device.values["l"] * 1e6
        width = device.values["w"] * 1e6
        count = count or segment_count(length, SEGMENT_L)
        if count % parts:
            raise ValueError(f"{name}: {count} segments do not split into {parts} parts")
        chosen = range(part * count // parts, (part + 1) * count // parts)
        if round(length / GRID) % count:
            raise ValueError(f"{name}: {length} um does not split into {count} equal segments on the grid")
        segment_l = round(length / GRID) // count * GRID
        nodes = [first_node] + [f"{name}_{index}" for index in range(1, count)] + [last_node]
        if dummy:
            chosen, nodes = range(1), [dummy, dummy]
        else:
            self.mark(name, count, list(chosen))

        items = []
        side = enter
        for index in (reversed(chosen) if reverse else chosen):
            entering, leaving = (nodes[index + 1], nodes[index]) if reverse else (nodes[index], nodes[index + 1])
            cell = self.pcell("rppd", w=f"{width:.4f}u", l=f"{segment_l:.4f}u")
            heads = [box for box in self.shapes(cell, "Metal1")]
            low = min(heads, key=lambda box: box[1])
            high = max(heads, key=lambda box: box[1])
            box = cell.bbox()
            item = Item("res", -0.18, width + 0.18, box.bottom / 1000, box.top / 1000)
            item.cells.append((cell, 0.0, 0.0))
            ends = {"top": high, "bottom": low}
            other = "bottom" if side == "top" else "top"
            for net, end in ((entering, side), (leaving, other)):
                head = ends[end]
                item.terminals.append(Terminal(net, (head[0] + head[2]) / 2, "up" if end == "top" else "down", "head",
                                               (head[1] + head[3]) / 2, (head[1], head[3])))
            items.append(item)
            side = other
        return items

    def cap_item(self, name, side):
        device = self.device(name, "cap_cmim")
        top_net, bottom_net = device.nodes[:2]
        width, length = device.values["w"] * 1e6, device.values["l"] * 1e6
        self.mark(name, 1, [0])
        cell = self.pcell("cmim", w=f"{width:.4f}u", l=f"{length:.4f}u")
        plate = self.pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
        upper = self.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                           vt1_columns=1, vt1_rows=1)
        # The bottom plate's stack sits near one corner, the top plate's 1.3 um along or further.
        bottom_x, top_x = 1.0, max(width - 2.0, 2.3)
        if width < top_x + 0.22 or length < 2.5:
            raise ValueError(f"{name} is too small for its two via stacks")

        down = side == "down"
        stack_y = -CAP_STACK if down else length + CAP_STACK
        item = Item("cap", -0.6, width + 0.6, stack_y - 0.82 if down else -0.6, length + 0.6 if down else stack_y + 0.82)
        item.cells += [(cell, 0.0, 0.0), (plate, bottom_x, stack_y), (upper, top_x, stack_y)]

        # Metal5 tab from the bottom plate, TopMetal1 tab from the top plate
        edge = -0.6 if down else length + 0.6
        item.shapes.append(("Metal5", bottom_x - 0.35, stack_y, bottom_x + 0.35, edge + (0.1 if down else -0.1)))
        inner = min(1.6, length / 2) if down else length - min(1.6, length / 2)
        item.shapes.append(("TopMetal1", top_x - 0.82, stack_y, top_x + 0.82, inner))
        way = "down" if down else "up"
        item.terminals.append(Terminal(bottom_net, bottom_x, way, "plate", stack_y, (stack_y, stack_y)))
        item.terminals.append(Terminal(top_net, top_x, way, "plate", stack_y, (stack_y, stack_y)))
        return item

    def tap_item(self, net):
        well = net != "VSS"
        cell = self.pcell("ntap1" if well else "ptap1", w=f"{TAP_W}u", l=f"{TAP_L}u")
        self.erase_texts(cell)
        box = cell.bbox()
        item = Item("tap", box.left / 1000, box.right / 1000, 0.0, TAP_L + PAD[1], well=net if well else None)
        item.cells.append((cell, 0.0, 0.0))
        # The pad is as wide as the tap's own Metal1, so that a link leaves no notch above it.
        centre = TAP_W / 2
        item.shapes.append(("Metal1", 0.08, TAP_L + PAD[0], TAP_W - 0.08, TAP_L + PAD[1]))
        item.terminals.append(Terminal(net, centre, "up", "column", TAP_L + (LINK[0] + LINK[1]) / 2,
                                       (TAP_L + LINK[0], TAP_L + LINK[1])))
        return item

    # rows

    def place_row(self, items):
        flat = []
        for item in items:
            flat.extend(item if isinstance(item, list) else [item])
        x, previous = 0.0, None
        for item in flat:
            if previous is not None:
                x += self.gap(previous, item) - item.left
            else:
                x = -item.left
            item.shift(x)
            x += item.right
            previous = item
        return flat

    @staticmethod
    def gap(left, right):
        # pSD, SalBlock and EXTBlock of neighbouring segments abut or overlap
        if left.kind == right.kind == "res":
            return 0.0 if abs(left.top - right.top) < GRID / 2 else RES_SPLIT
        if left.well != right.well:
            return WELL_GAP
        if "cap" in (left.kind, right.kind):
            return CAP_GAP
        return ITEM_GAP

    # wiring

    def draw(self):
        counts = {}
        for row in self.rows:
            for item in row:
                for terminal in item.terminals:
                    counts[terminal.net] = counts.get(terminal.net, 0) + 1

        # links between neighbours on one net, and the stubs that leave each group
        self.links, self.stubs = [], []
        for index, row in enumerate(self.rows):
            for side in ("up", "down"):
                terminals = sorted((t for item in row for t in item.terminals if t.side == side), key=lambda t: t.x)
                groups = []
                for terminal in terminals:
                    last = groups[-1][-1] if groups else None
                    if last and last.net == terminal.net and last.kind == terminal.kind != "plate":
                        groups[-1].append(terminal)
                    else:
                        groups.append([terminal])
                for group in groups:
                    if len(group) > 1:
                        self.links.append((index, group))
                    if counts[group[0].net] > len(group) or group[0].net in self.ports:
                        centre = statistics.fmean(t.x for t in group)
                        chosen = min(group, key=lambda t: abs(t.x - centre))
                        level = 2 * index + (1 if side == "up" else 0)
                        self.stubs.append((index, level, chosen))

        # a spine joins every level that a net reaches
        levels = {}
        for _, level, terminal in self.stubs:
            levels.setdefault(terminal.net, set()).add(level)
        self.spines = {}
        order = sorted((net for net in levels if len(levels[net]) > 1),
                       key=lambda net: (min(levels[net]) - max(levels[net]), net))
        for net in order:
            low, high = min(levels[net]), max(levels[net])
            preferred = statistics.median(t.x for _, _, t in self.stubs if t.net == net)
            self.spines[net] = (self.free_slot(net, preferred, low, high), low, high)

        # tracks, packed into lines level by level
        self.lines = {}
        self.tracks = []
        for level in sorted({level for _, level, _ in self.stubs}):
            spans = {}
            for _, stub_level, terminal in self.stubs:
                if stub_level == level:
                    spans.setdefault(terminal.net, []).append(terminal.x)
            lines, quiet = [], []
            for net, xs in sorted(spans.items(), key=lambda pair: min(pair[1])):
                if net in self.spines:
                    xs.append(self.spines[net][0])
                left, right = min(xs) - WIRE / 2, max(xs) + WIRE / 2
                if right - left < 2 * WIRE:
                    right = left + 2 * WIRE
                for number, end in enumerate(lines):
                    if net not in self.quiet and not quiet[number] and end + WIRE <= left:
                        lines[number] = right
                        break
                else:
                    number = len(lines)
                    lines.append(right)
                    quiet.append(net in self.quiet)
                self.tracks.append((level, number, net, left, right))
            self.lines[level] = quiet

        self.place_rows()
        self.draw_items()
        self.draw_links()
        self.draw_wires()
        self.draw_wells()

    def free_slot(self, net, preferred, low, high):
        taken = [(x, PITCH * (2 if net in self.quiet or other in self.quiet else 1))
                 for other, (x, other_low, other_high) in self.spines.items() if other_low <= high and low <= other_high]
        left = min(item.x + item.left for row in self.rows for item in row)
        right = max(item.x + item.right for row in self.rows for item in row)

        # A spine that crosses a row keeps clear of its capacitors, whose via stacks use Metal4.
        blocked = [(item.x + item.left - PITCH, item.x + item.right + PITCH)
                   for index, row in enumerate(self.rows) if low <= 2 * index and high >= 2 * index + 1
                   for item in row if item.kind == "cap"]
        for step in range(2000):
            for x in (preferred + step * PITCH / 2, preferred - step * PITCH / 2):
                x = round(x / GRID) * GRID
                if (left + WIRE <= x <= right - WIRE and all(abs(x - other) >= space for other, space in taken)
                        and not any(start <= x <= end for start, end in blocked)):
                    return x
        raise ValueError(f"no room for the spine of {net}")

    def place_rows(self):
        """Rows and the track lines between them, from the bottom up."""
        self.base, self.track_y = [], {}
        y = 0.0
        for index, row in enumerate(self.rows):
            bottom = min(item.bottom for item in row)
            top = max(item.top for item in row)
            below = self.lines.get(2 * index, [])
            y = self.place_lines(2 * index, below, y)
            base = y + MARGIN - bottom if (below or index) else -bottom
            self.base.append(base)
            y = base + top
            above = self.lines.get(2 * index + 1, [])
            if above and index == len(self.rows) - 1:
                raise ValueError("the top row cannot have terminals facing up")
            y = self.place_lines(2 * index + 1, above, y)

    def place_lines(self, level, quiet, y):
        """Lines of one level above y, a free line beside each quiet one; returns the level's top."""
        if not quiet:
            return y
        y += MARGIN - PITCH
        for number, alone in enumerate(quiet):
            y += PITCH * (2 if alone or (number and quiet[number - 1]) else 1)
            self.track_y[(level, number)] = y + WIRE / 2
        return y + PITCH * (2 if quiet[-1] else 1)

    def draw_items(self):
        for base, row in zip(self.base, self.rows):
            for item in row:
                for cell, x, y in item.cells:
                    self.place(cell, item.x + x, base + y)
                for layer, x1, y1, x2, y2 in item.shapes:
                    self.rect(layer, item.x + x1, base + y1, item.x + x2, base + y2)

    def draw_links(self):
        for index, group in self.links:
            base = self.base[index]
            kind = group[0].kind
            low = max(t.band[0] for t in group)
            high = max(t.band[1] for t in group)
            half = 0.23 if kind == "head" else 0.105
            if kind == "head":
                # segments of one unit differ by a grid step at most
                if high - min(t.band[1] for t in group) > 0.05:
                    raise ValueError(f"rppd heads on {group[0].net} at different heights")
                low = min(t.band[0] for t in group)
            for terminal in group:
                if kind != "head" and terminal.band[1] < high:
                    self.rect("Metal1", terminal.x - half, base + terminal.band[0], terminal.x + half, base + high)
            self.rect("Metal1", group[0].x - half, base + low, group[-1].x + half, base + high)

    def draw_wires(self):
        track_of = {}
        for level, number, net, left, right in self.tracks:
            y = self.track_y[(level, number)]
            track_of[(level, net)] = y
            self.rect("Metal3", left, y - WIRE / 2, right, y + WIRE / 2)

        for index, level, terminal in self.stubs:
            land = self.base[index] + terminal.land
            y = track_of[(level, terminal.net)]
            x = terminal.x
            if terminal.kind != "plate":
                self.rect("Via1", x - 0.095, land - 0.095, x + 0.095, land + 0.095)
            low, high = sorted((land, y))
            self.rect("Metal2", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
            self.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

        for net, (x, low, high) in self.spines.items():
            ys = [y for (level, other), y in track_of.items() if other == net]
            self.rect("Metal4", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)
            for y in ys:
                self.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

        # port labels, on the spine or else on the track
        for port in self.ports:
            if port in self.spines:
                x = self.spines[port][0]
                ys = [y for (level, other), y in track_of.items() if other == port]
                self.label("Metal4", port, x, statistics.fmean((min(ys), max(ys))))
                continue
            found = [(left, right, self.track_y[(level, number)])
                     for level, number, net, left, right in self.tracks if net == port]
            if not found:
                raise ValueError(f"port {port} reaches no track")
            left, right, y = found[0]
            self.label("Metal3", port, (left + right) / 2, y)

    def draw_wells(self):
        for base, row in zip(self.base, self.rows):
            group = []
            for item in row + [None]:
                if group and (item is None or item.well != group[0].well):
                    self.rect("NWell", min(i.x + i.left for i in group), base + min(i.bottom for i in group),
                              max(i.x + i.right for i in group), base + max(i.top for i in group))
                    group = []
                if item is not None and item.well:
                    group.append(item)


def run(name, floorplan, quiet, description, argv=None):
    """Draw one block from its schematic and write its GDS; returns the exit status."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--schematic", type=Path, default=ROOT / f"spice/{name}.spice")
    parser.add_argument("--sizes", type=Path, default=ROOT / "spice/sizes.spice")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        ports, devices = read_schematic(arguments.schematic, arguments.sizes)
        block = RowBlock(name, ports, devices, floorplan, quiet)
        block.draw()
    except (OSError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    block.write(arguments.out)

    left, bottom, right, top = block.bbox()
    print(f"{name}: {right - left:.2f} um x {top - bottom:.2f} um, {len(block.tracks)} tracks, "
          f"{len(block.spines)} spines")
    return 0
