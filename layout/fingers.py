import math
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

# the kit's generic met4 resistor sized at its nominal sheet resistance, as in notrect_routes
RESISTOR = "sky130_fd_pr__res_generic_m4"
RESISTOR_SHEET = 0.046
RESISTOR_WIDTH = 4

Contact = namedtuple("Contact", "name model gate drain source drain_ohm source_ohm")


class ContactError(ValueError):
    pass


def transistor(words):
    return len(words) > 6 and words[0][:1] in "Xx" and "fet" in words[5]


def contacts(text):
    """Rows of the contact file written by layout/notrect.py."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != len(Contact._fields):
            raise ContactError(f"line {number}: {len(words)} fields, expected {len(Contact._fields)}: {line!r}")
        try:
            ohms = [float(word) for word in words[5:]]
        except ValueError:
            raise ContactError(f"line {number}: not a number: {line!r}") from None
        if not all(math.isfinite(ohm) and ohm > 0 for ohm in ohms):
            raise ContactError(f"line {number}: resistance must be positive and finite: {line!r}")
        if words[3] == words[4]:
            raise ContactError(f"line {number}: drain and source are the same net: {line!r}")
        rows.append(Contact(*words[:5], *ohms))
    if not rows:
        raise ContactError("no devices in the contact file")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise ContactError(f"a device is listed twice: {names}")
    return rows


def resistor(name, plate, channel, ohm):
    length = ohm * RESISTOR_WIDTH / RESISTOR_SHEET
    return f"rc_{name}_{plate} {plate} {channel} {RESISTOR} w={RESISTOR_WIDTH} l={length:.5g}"


def contact_lines(row):
    return [resistor(row.name, row.drain, f"{row.name}_{row.drain}", row.drain_ohm),
            resistor(row.name, row.source, f"{row.name}_{row.source}", row.source_ohm)]


def subcircuits(rows):
    """Each device's contacts as a subcircuit (plates, then channel side) for benches on the bridge leaf."""
    out = []
    for row in rows:
        out.append(f".subckt notrect_contacts_{row.name} {row.drain} {row.source} "
                   f"{row.name}_{row.drain} {row.name}_{row.source}")
        out += contact_lines(row)
        out.append(".ends")
    return "\n".join(out) + "\n"


def merged(text, rows=()):
    """The extraction with each group of parallel fingers written as one instance, and the contact resistance of
    each device in rows placed between its channel and its plate nets."""
    groups = defaultdict(list)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not transistor(words):
            lines.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            lines.append(key)
        groups[key].append((drain, source, params))

    nets = set(text.split())
    matches = {row.name: [key for key in groups if key[:2] == (row.model, row.gate)
                          and key[3] == frozenset((row.drain, row.source))] for row in rows}
    for row in rows:
        if len(matches[row.name]) != 1:
            raise ContactError(f"{row.name} ({row.model}, gate {row.gate}, {row.drain} and {row.source}) "
                               f"matches {len(matches[row.name])} finger groups, expected 1")
        for net in (row.drain, row.source):
            if f"{row.name}_{net}" in nets:
                raise ContactError(f"the extraction already has a net {row.name}_{net}")
    placed = {matches[row.name][0]: row for row in rows}

    out = []
    for item in lines:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        model, gate, bulk, _, width, length = item
        drain, source = fingers[0][:2]
        row = placed.get(item)
        area = defaultdict(float)
        perimeter = defaultdict(float)
        for finger_drain, finger_source, params in fingers:
            area[finger_drain] += float(params["ad"])
            area[finger_source] += float(params["as"])
            perimeter[finger_drain] += float(params["pd"])
            perimeter[finger_source] += float(params["ps"])
        count = len(fingers)
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
        sizes = (f"ad={area[drain] / count:.6g} pd={perimeter[drain] / count:.6g} "
                 f"as={area[source] / count:.6g} ps={perimeter[source] / count:.6g} w={width} l={length}")

        # m multiplies the finger, and mult scales the kit's mismatch term by 1/sqrt(count), so the group draws
        # the spread of its summed fingers
        multiple = f" m={count} mult={count}" if count > 1 else ""
        if row is None:
            out.append(f"Xf{len(out)} {drain} {gate} {source} {bulk} {model} {sizes}{multiple}")
            continue
        out.append(f"Xf{len(out)} {row.name}_{drain} {gate} {row.name}_{source} {bulk} {model} {sizes}{multiple}")
        out += contact_lines(row)
    return "\n".join(out) + "\n"


def legs(text):
    """The netlist with parallel copies of a branch written once: an inner net that only the drains and sources of
    transistors and capacitors touch, whose transistors match another such net's in model, size, gate, bulk and
    far terminal (the trim units of one bit).

    The copies' transistors go, their capacitors move onto the kept net, and the kept transistors take the count in
    m and mult, so that the bit draws the spread of its summed units.
    """
    lines = text.splitlines()
    ports = set()
    touched = defaultdict(list)
    blocked = set()
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports.update(words[2:])
            continue
        if transistor(words):
            drain, gate, source, bulk = words[1:5]
            blocked.update((gate, bulk))
            for net in {drain, source}:
                touched[net].append(number)
        elif words[0][:1] in "Cc":
            continue
        elif words[0][:1] not in ".+":
            blocked.update(words[1:3])

    def signature(net):
        devices = []
        for number in touched[net]:
            words = lines[number].split()
            drain, gate, source, bulk, model = words[1:6]
            if drain == source:
                return None
            params = dict(word.split("=", 1) for word in words[6:])
            far = source if drain == net else drain
            devices.append((model, gate, bulk, far, params["w"], params["l"], params.get("m", "1")))
        return tuple(sorted(devices))

    copies = defaultdict(list)
    for net in touched:
        if net in ports or net in blocked:
            continue
        key = signature(net)
        if key is not None:
            copies[key].append(net)

    rename = {}
    dropped = set()
    scale = {}
    for nets in copies.values():
        if len(nets) < 2:
            continue
        kept = nets[0]
        for net in nets[1:]:
            rename[net] = kept
            dropped.update(touched[net])
        for number in touched[kept]:
            scale[number] = len(nets)

    out = []
    for number, line in enumerate(lines):
        if number in dropped:
            continue
        words = line.split()
        if number in scale:
            params = [word for word in words[6:] if not word.startswith(("m=", "mult="))]
            count = scale[number] * int(dict(word.split("=", 1) for word in words[6:]).get("m", "1"))
            line = " ".join(words[:6] + params + [f"m={count}", f"mult={count}"])
        elif words and words[0][:1] in "Cc" and any(word in rename for word in words[1:3]):
            line = " ".join(words[:1] + [rename.get(word, word) for word in words[1:3]] + words[3:])
        out.append(line)
    return "\n".join(out) + "\n"


def main(source, contact_file, target):
    rows = contacts(contact_file.read_text())
    text = (f"* generated by layout/fingers.py from {source} and {contact_file}, parallel fingers and the parallel "
            f"units of each trim bit merged\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text + legs(merged(source.read_text(), rows)))


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]))
