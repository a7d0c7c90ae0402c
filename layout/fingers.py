"""Parallel fingers of an extracted netlist joined into one multi-finger device."""

import argparse
import re
import sys
from pathlib import Path

from cdl import NetlistError, logical_lines, number

MOS_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos"}
AREAS = ("ad", "as", "pd", "ps")
KNOWN = {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text = join_fingers(arguments.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("* joined from " + arguments.netlist.name + " by layout/fingers.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
