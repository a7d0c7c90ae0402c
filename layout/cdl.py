"""Hand-written block netlists to the CDL that the kit's KLayout LVS reads."""

import argparse
import ast
import math
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
NUMBER_IN_EXPRESSION = re.compile(r"(?<![\w.])" + NUMBER.pattern, re.IGNORECASE)
FUNCTIONS = {"floor": math.floor, "ceil": math.ceil, "round": round, "abs": abs, "min": min, "max": max,
             "sqrt": math.sqrt}

# kit devices and the CDL prefix of each
DEVICES = {
    "sg13_lv_pmos": "M", "sg13_lv_nmos": "M", "sg13_hv_pmos": "M", "sg13_hv_nmos": "M",
    "rppd": "R", "rsil": "R", "rhigh": "R",
    "cap_cmim": "C",
}
INTEGER_PARAMETERS = {"ng", "m", "b"}


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix, such as 10u, 1meg or 2.5e-3."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match[1] + (match[2] or ""))
    return value * SUFFIXES.get((match[3] or "").lower(), 1.0)


def evaluate(text, params):
    """A parameter value: a number, or an expression in braces or quotes over earlier parameters."""
    text = text.strip()
    if text[:1] in "{'\"":
        if text[-1:] != {"{": "}", "'": "'", '"': '"'}[text[0]]:
            raise NetlistError(f"unbalanced expression: {text!r}")
        text = text[1:-1]
    expression = NUMBER_IN_EXPRESSION.sub(lambda match: repr(number(match[0])), text)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise NetlistError(f"cannot read expression {text!r}") from error
    return _value(tree.body, params, text)


def _value(node, params, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.Name):
        if node.id.lower() not in params:
            raise NetlistError(f"unknown parameter {node.id!r} in {text!r}")
        return params[node.id.lower()]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _value(node.operand, params, text)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp):
        operations = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                      ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                      ast.Pow: lambda a, b: a ** b}
        operation = operations.get(type(node.op))
        if operation:
            return operation(_value(node.left, params, text), _value(node.right, params, text))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
        return FUNCTIONS[node.func.id](*(_value(argument, params, text) for argument in node.args))
    raise NetlistError(f"cannot evaluate {text!r}")


def logical_lines(text):
    """Lines with comments removed and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_assignments(line):
    """Words of a line, with 'name = value' and braces kept as one word each."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, word = [], 0, ""
    for character in line:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"unbalanced braces in: {line}")
        if character.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if depth:
        raise NetlistError(f"unbalanced braces in: {line}")
    if word:
        words.append(word)
    return words


def read_params(*paths, params=None):
    """Every .param of the files and of the files they include, in order, evaluated."""
    params = {} if params is None else params
    for path in map(Path, paths):
        for line in logical_lines(path.read_text()):
            words = split_assignments(line)
            if words[0].lower() == ".include":
                if len(words) != 2:
                    raise NetlistError(f"{path}: cannot read {line}")
                read_params(path.parent / words[1].strip("'\""), params=params)
                continue
            if words[0].lower() != ".param":
                continue
            if len(words) < 2:
                raise NetlistError(f"{path}: empty .param line")
            for word in words[1:]:
                name, equals, value = word.partition("=")
                if not equals or not name or not value:
                    raise NetlistError(f"{path}: cannot read {word!r} in: {line}")
                params[name.lower()] = evaluate(value, params)
    return params


def format_value(name, value):
    if name in INTEGER_PARAMETERS:
        if abs(value - round(value)) > 1e-9:
            raise NetlistError(f"{name} = {value} is not a whole number")
        return str(int(round(value)))
    if name in ("w", "l"):
        return f"{value * 1e6:.10g}u"
    return f"{value:.10g}"


def device_line(words, params):
    """One kit device instance as a CDL line, such as M1 D G S B sg13_lv_pmos w=10u l=0.13u ng=1 m=1."""
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    assignments = [word for word in words[1:] if "=" in word]
    if len(positional) < 2:
        raise NetlistError(f"instance {name} has no model")
    model = positional[-1].lower()
    if model not in DEVICES:
        raise NetlistError(f"instance {name}: {positional[-1]} is not a kit device that the converter knows")
    nodes = positional[:-1]
    expected = {"M": 4, "R": 3, "C": 2}[DEVICES[model]]
    if len(nodes) != expected:
        raise NetlistError(f"instance {name}: {model} takes {expected} nodes, not {len(nodes)}")

    values = {}
    for word in assignments:
        key, _, value = word.partition("=")
        values[key.lower()] = evaluate(value, params)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"instance {name} has no {key}")
    values.setdefault("m", 1)
    if DEVICES[model] == "M":
        values.setdefault("ng", 1)
    if DEVICES[model] == "R":
        values.setdefault("b", 0)

    base = name[1:] if name[:1].lower() == "x" else name
    fields = [DEVICES[model] + base, *nodes, model]
    fields += [f"{key}={format_value(key, value)}" for key, value in values.items()]
    return " ".join(fields)


def to_cdl(schematic, params):
    """The CDL text of a hand-written netlist whose instances are kit devices."""
    output, inside = [], None
    for line in logical_lines(schematic):
        words = split_assignments(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f".subckt {words[1]} inside {inside}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            inside = words[1]
            output.append(" ".join([".SUBCKT", *words[1:]]))
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            output.append(".ENDS")
            inside = None
        elif keyword in (".param", ".include"):
            continue
        elif keyword.startswith("."):
            raise NetlistError(f"unexpected control line: {line}")
        elif not inside:
            raise NetlistError(f"instance outside any .subckt: {line}")
        else:
            output.append(device_line(words, params))
    if inside:
        raise NetlistError(f".subckt {inside} has no .ends")
    if not output:
        raise NetlistError("no .subckt found")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("--params", type=Path, action="append", default=[],
                        help="more .param lines, read before the schematic's own")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        params = read_params(*arguments.params, arguments.schematic)
        text = to_cdl(arguments.schematic.read_text(), params)
    except (OSError, NetlistError) as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
