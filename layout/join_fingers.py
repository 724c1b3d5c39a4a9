"""Join the parallel fingers of Magic's extracted netlist into one device each, with a multiplier."""

import re
import sys
from pathlib import Path

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
REQUIRED = ("w", "l", "as", "ad", "ps", "pd")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Physical lines grouped so that each '+' continuation stays with its statement."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not statements or statements[-1][1][-1].lstrip().startswith("*"):
                raise NetlistError(f"line {number}: continuation with no statement before it")
            statements[-1][1].append(line)
        else:
            statements.append((number, [line]))
    return statements


def parse_finger(number, words):
    where = f"line {number}"
    if len(words) < 6:
        raise NetlistError(f"{where}: transistor with fewer than four nets: {' '.join(words)}")
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, sign, text = word.partition("=")
        if not sign or not key or not text:
            raise NetlistError(f"{where}: unparsed parameter '{word}' of {name}")
        key = key.lower()
        if key in parameters:
            raise NetlistError(f"{where}: {name} gives {key} twice")
        parameters[key] = text
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise NetlistError(f"{where}: {name} has no {', '.join(missing)}")
    for key in ("m", "ng"):
        if key in parameters:
            raise NetlistError(f"{where}: {name} is already multiplied ({key}={parameters[key]})")
    numbers = {key: value(parameters[key], f"{where}, {name}") for key in SUMMED}
    kept = {key: text for key, text in parameters.items() if key not in SUMMED}
    return {"name": name, "nets": (drain, gate, source, bulk), "model": model,
            "numbers": numbers, "kept": kept}


def group_key(finger):
    drain, gate, source, bulk = finger["nets"]
    ends = tuple(sorted((drain, source)))
    width = f"{finger['numbers']['w']:.6g}"
    return (finger["model"].lower(), ends, gate, bulk, width, tuple(sorted(finger["kept"].items())))


def joined_line(fingers):
    first = fingers[0]
    drain, gate, source, bulk = first["nets"]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        numbers = finger["numbers"]
        if finger["nets"][0] == drain:
            swap = {}
        else:
            swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
        for key in SUMMED:
            totals[key] += numbers[swap.get(key, key)]

    # Each of the m copies carries the mean area and perimeter, so that the copies add up to
    # Magic's totals. A count in ng instead would take the kit's multi-finger model, whose outer
    # fringe capacitance is divided by ng, and the gate capacitance would no longer be Magic's.
    count = len(fingers)
    means = {key: total / count for key, total in totals.items()}

    # The kit's model takes an 'as' of zero as not extracted and estimates both areas from w and
    # ng, so a joined device with no source area would not simulate Magic's areas.
    if means["as"] <= 1e-50:
        raise NetlistError(f"{first['name']} and its parallel fingers have no source area")

    words = [first["name"], drain, gate, source, bulk, first["model"]]
    words += [f"{key}={means[key]:.9g}" for key in SUMMED]
    words += [f"{key}={text}" for key, text in first["kept"].items()]
    words.append(f"m={count}")
    return " ".join(words)


def join(text):
    statements = logical_lines(text)
    if not any(lines[0].strip() for _, lines in statements):
        raise NetlistError("the netlist is empty")

    output = []
    groups = {}
    fingers_read = 0
    inside = None
    for number, lines in statements:
        words = " ".join([lines[0]] + [line[1:] for line in lines[1:]]).split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if inside or len(words) < 2:
                raise NetlistError(f"line {number}: unexpected .subckt")
            inside = words[1]
            output.extend(lines)
            continue
        if first == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            output = [joined_line(groups[item]) if isinstance(item, tuple) else item for item in output]
            output.extend(lines)
            groups = {}
            inside = None
            continue
        if inside and first.startswith("x") and len(words) > 5 and words[5].lower() in TRANSISTORS:
            finger = parse_finger(number, words)
            key = group_key(finger)
            if key not in groups:
                groups[key] = []
                output.append(key)
            groups[key].append(finger)
            fingers_read += 1
            continue
        if inside and first.startswith("x") and any(word.lower() in TRANSISTORS for word in words):
            raise NetlistError(f"line {number}: unparsed transistor line: {' '.join(words)}")
        if first.startswith("m"):
            raise NetlistError(f"line {number}: a bare MOSFET card, which this kit never extracts")
        output.extend(lines)

    if inside:
        raise NetlistError(f"the netlist ends inside .subckt {inside}")
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in output):
        raise NetlistError("no .subckt in the netlist")
    if not fingers_read:
        raise NetlistError("no transistor in the netlist")

    # Recount from the written netlist
    written = [line.split() for line in output]
    devices = [words for words in written
               if len(words) > 5 and words[0][0] in "xX" and words[5].lower() in TRANSISTORS]
    fingers_written = sum(int(dict(word.split("=") for word in words[6:])["m"]) for words in devices)
    if fingers_written != fingers_read:
        raise NetlistError(f"{fingers_read} transistors read but {fingers_written} fingers written")
    return output, fingers_read, len(devices)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: join_fingers.py EXTRACTED.spice JOINED.spice")
    source, target = map(Path, arguments)
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        sys.exit(f"join_fingers: cannot read {source}: {error}")
    try:
        output, fingers, devices = join(text)
    except NetlistError as error:
        sys.exit(f"join_fingers: {source}: {error}")

    header = f"* generated by layout/join_fingers.py from {source}: Magic's extraction with parallel fingers joined"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header] + output) + "\n")
    print(f"wrote {target}: {fingers} fingers joined into {devices} devices")


if __name__ == "__main__":
    main(sys.argv[1:])
