"""Parallel fingers of an extracted netlist joined into one multi-finger device, and series
strips of a resistor joined into one resistor."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from cdl import NetlistError, logical_lines, number

MOS_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos"}
AREAS = ("ad", "as", "pd", "ps")
KNOWN = {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}
# coupling below this goes to ground at both ends
COUPLING_FLOOR = 0.1e-15
# longest joined rppd section, one 393.5 um unit: 200 kOhm and about 40 fF, a pole near 20 MHz
SECTION_LENGTH = 400e-6


def read_finger(line):
    """Nodes, model and sizes of one MOS instance line, or None for any other line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or positional[5].lower() not in MOS_MODELS:
        return None

    drain, gate, source, body = positional[1:5]
    sizes = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if key not in KNOWN:
            raise NetlistError(f"{positional[0]}: parameter {key!r} is not one the join keeps")
        sizes[key] = number(value)
    for key in ("w", "l", *AREAS):
        if key not in sizes:
            raise NetlistError(f"{positional[0]} has no {key}")

    # Source and drain are the same diffusion either way round, so each finger is turned
    # to one order, and a finger with both on one net gets half its area on each side.
    if drain == source:
        for drain_key, source_key in (("ad", "as"), ("pd", "ps")):
            shared = (sizes[drain_key] + sizes[source_key]) / 2
            sizes[drain_key] = sizes[source_key] = shared
    elif drain > source:
        drain, source = source, drain
        sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
        sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
    return (drain, gate, source, body, positional[5], sizes["w"], sizes["l"], sizes.get("pre_layout")), sizes


def join_fingers(text):
    """The netlist with every group of equal fingers on the same four nets as one device with ng."""
    output, groups, inside = [], {}, False
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            inside, groups = True, {}
            output.append(line)
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            output += [device(index, key, fingers) for index, (key, fingers) in enumerate(groups.items())]
            output.append(line)
            inside = False
        elif inside and (finger := read_finger(line)) is not None:
            key, sizes = finger
            groups.setdefault(key, []).append(sizes)
        else:
            output.append(line)
    if inside:
        raise NetlistError(".subckt has no .ends")
    return "\n".join(output) + "\n"


def device(index, key, fingers):
    drain, gate, source, body, model, width, length, pre_layout = key
    totals = {name: sum(finger[name] for finger in fingers) for name in AREAS}
    fields = [f"Xf{index}", drain, gate, source, body, model,
              f"w={width * len(fingers):.10g}", f"l={length:.10g}", f"ng={len(fingers)}"]
    fields += [f"{name}={totals[name]:.10g}" for name in AREAS]
    if pre_layout is not None:
        fields.append(f"pre_layout={pre_layout:g}")
    return " ".join(fields)


def read_strip(line):
    """Ends, body, width and length of one rppd instance line, or None for any other line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != 5 or positional[4].lower() != "rppd":
        return None
    sizes = {}
    for word in words[5:]:
        key, _, value = word.partition("=")
        sizes[key.lower()] = number(value)
    if set(sizes) != {"w", "l", "b"}:
        raise NetlistError(f"{positional[0]}: rppd with parameters {sorted(sizes)}, not w, l and b")
    if sizes["b"] != 0:
        raise NetlistError(f"{positional[0]}: rppd with bends, which the join cannot add up")
    return positional[1], positional[2], positional[3], sizes["w"], sizes["l"]


def join_series(text, section_length=SECTION_LENGTH):
    """The netlist with every chain of rppd strips joined into sections of their summed length.

    A section holds as many strips as fit in section_length, so a long resistor keeps a few
    of its joints and stays a distributed RC line. A joint is a net inside a subcircuit that is not a port, joins exactly two strips of one
    width and body, and touches nothing else but capacitors. Each capacitor on a joint inside
    a section is split into two halves, one at each end of the section, and a half whose two
    nodes are then the same net is dropped.
    """
    output = []
    lines = iter(logical_lines(text))
    for line in lines:
        if line.split()[0].lower() != ".subckt":
            output.append(line)
            continue
        body = []
        for inner in lines:
            if inner.split()[0].lower() == ".ends":
                break
            body.append(inner)
        else:
            raise NetlistError(".subckt has no .ends")
        output += [line, *join_chains(set(line.split()[2:]), body, section_length), inner]
    return "\n".join(output) + "\n"


def join_chains(ports, body, section_length):
    strips, users = {}, defaultdict(list)
    for index, line in enumerate(body):
        words = line.split()
        strip = read_strip(line)
        if strip is not None:
            strips[index] = strip
            users[strip[0]].append(index)
            users[strip[1]].append(index)
        elif words[0][0].upper() != "C":
            for node in words[1:]:
                if "=" in node:
                    break
                users[node].append(index)

    joints = set()
    for node, indices in users.items():
        if node in ports or len(indices) != 2 or not all(index in strips for index in indices):
            continue
        first, second = (strips[index] for index in indices)
        if indices[0] != indices[1] and first[2:4] == second[2:4]:
            joints.add(node)

    # walk each chain from one of its ends, then cut it into sections
    chain_of, sections = set(), []
    for start, strip in strips.items():
        if start in chain_of or (strip[0] in joints and strip[1] in joints):
            continue
        node = strip[1] if strip[0] not in joints else strip[0]
        index, section = start, ([strip[0] if strip[0] not in joints else strip[1]], [])
        while True:
            if section[1] and sum(strips[member][4] for member in section[1]) + strips[index][4] > section_length:
                sections.append(section)
                section = ([section[0][-1]], [])
            section[0].append(node)
            section[1].append(index)
            chain_of.add(index)
            if node not in joints:
                break
            index = next(other for other in users[node] if other != index)
            a, b = strips[index][:2]
            node = b if a == node else a
        sections.append(section)
    if len(chain_of) != len(strips):
        raise NetlistError("a ring of rppd strips with no end")

    ends_of, first_of = {}, {}
    for position, (nodes, members) in enumerate(sections):
        first_of[members[0]] = position
        for node in nodes[1:-1]:
            ends_of[node] = (nodes[0], nodes[-1])

    joined = []
    for index, line in enumerate(body):
        if index in strips:
            if index in first_of:
                nodes, members = sections[first_of[index]]
                _, _, bulk, width, _ = strips[index]
                length = sum(strips[member][4] for member in members)
                joined.append(f"Xr{first_of[index]} {nodes[0]} {nodes[-1]} {bulk} rppd "
                              f"w={width:.10g} l={length:.10g} b=0")
            continue
        words = line.split()
        if words[0][0].upper() == "C" and (words[1] in ends_of or words[2] in ends_of):
            joined += split_capacitor(words, ends_of)
            continue
        joined.append(line)
    return joined


def split_capacitor(words, ends_of):
    name, first, second, value = words[0], words[1], words[2], number(words[3])
    sides = [ends_of.get(first, (first,)), ends_of.get(second, (second,))]
    share = value / (len(sides[0]) * len(sides[1]))
    lines = []
    for one in sides[0]:
        for two in sides[1]:
            if one != two:
                lines.append(f"{name}_{len(lines)} {one} {two} {share:.6g}")
    return lines


def decouple(text, ground="VSS", floor=COUPLING_FLOOR):
    """The netlist with its capacitors summed for each pair of nets, and each coupling capacitor
    below floor moved to ground at both its ends, in each subcircuit that has ground as a port.

    Hundreds of sub-femtofarad couplings made each factorisation of ff_amp's matrix about a
    hundred times slower, with the operating point unchanged to a microvolt once they were grounded.
    """
    output = []
    lines = iter(logical_lines(text))
    for line in lines:
        if line.split()[0].lower() != ".subckt" or ground not in line.split()[2:]:
            output.append(line)
            continue
        output.append(line)
        pairs = {}
        for inner in lines:
            words = inner.split()
            if words[0].lower() == ".ends":
                break
            if words[0][0].upper() != "C":
                output.append(inner)
                continue
            if len(words) != 4:
                raise NetlistError(f"{words[0]}: a capacitor line other than name, two nets and value")
            first, second, value = words[1], words[2], number(words[3])
            if ground in (first, second) or value >= floor:
                ends = [(first, second)]
            else:
                ends = [(first, ground), (second, ground)]
            for pair in ends:
                if pair[0] != pair[1]:
                    key = tuple(sorted(pair))
                    pairs[key] = pairs.get(key, 0.0) + value
        else:
            raise NetlistError(".subckt has no .ends")
        output += [f"Cp{index} {first} {second} {value:.6g}" for index, ((first, second), value) in enumerate(pairs.items())]
        output.append(inner)
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text = decouple(join_series(join_fingers(arguments.netlist.read_text())))
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("* joined from " + arguments.netlist.name + " by layout/fingers.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
