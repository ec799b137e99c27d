# =============================================================================
#  ports.py : name an extracted block and order its ports
# =============================================================================

import re
import sys

FLOATING = re.compile(r"\s*\$\s*\*\*FLOATING\s*$")
ELEMENT = re.compile(r"^[XxCcRr]\S*\s")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Junction areas and perimeters, averaged over the fingers of a merged device
AREAS = ("ad", "as", "pd", "ps")
DRAIN_SIDE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class PortError(Exception):
    pass


def subckt_lines(lines, path):
    found = [(number, line.split()) for number, line in enumerate(lines, 1)
             if line.lower().startswith(".subckt")]
    if len(found) != 1:
        raise PortError(f"{path}: {len(found)} .subckt lines, expected 1")
    return found[0]


# one block a file, so the schematic's only subcircuit names the cell
def schematic_ports(lines, path):
    number, fields = subckt_lines(lines, path)
    if len(fields) < 3:
        raise PortError(f"{path}:{number}: a subcircuit with no ports")
    return fields[1], fields[2:]


def value(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALES:
        raise PortError(f"{where}: {text} is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


# Each finger is its own device in Magic's netlist. Fingers that share model,
# size and nets are written as one device of m copies, with the junction areas
# and perimeters of the copies averaged, so the netlist simulates as the
# fingers drawn apart do. One device of ng fingers would not: the kit divides
# the outer fringe capacitance cfrw by ng, so merging into ng drops about
# 1.8 fF of drain capacitance a finger. pre_layout = 0 takes the kit's
# estimated overlap out, because the extraction holds the wiring.
def device(text, where):
    fields = text.split()
    if len(fields) < 6:
        raise PortError(f"{where}: too few fields: {text}")
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for field in fields[6:]:
        match = PARAMETER.match(field)
        if not match:
            raise PortError(f"{where}: {field} is not a parameter")
        values[match.group(1).lower()] = match.group(2)
    if "m" in values or "ng" in values:
        raise PortError(f"{where}: a finger with m or ng")
    for key in ("w", "l") + AREAS:
        if key not in values:
            raise PortError(f"{where}: finger has no {key}")
    areas = {key: value(values[key], where) for key in AREAS}
    # a finger drawn the other way round is the same device with its sides swapped
    if drain > source:
        drain, source = source, drain
        areas = {DRAIN_SIDE[key]: area for key, area in areas.items()}
    others = {key: text for key, text in values.items() if key not in AREAS}
    width, length = value(values["w"], where), value(values["l"], where)
    key = (model, drain, gate, source, bulk, round(width * 1e9), round(length * 1e9),
           tuple(sorted((k, v) for k, v in others.items() if k not in ("w", "l"))))
    return name, key, values["w"], values["l"], areas


def merge(devices):
    groups = {}
    for name, key, width, length, areas in devices:
        group = groups.setdefault(key, {"name": name, "w": width, "l": length,
                                        "count": 0, "sums": dict.fromkeys(AREAS, 0.0)})
        group["count"] += 1
        for area in AREAS:
            group["sums"][area] += areas[area]
    lines = []
    for key, group in groups.items():
        model, drain, gate, source, bulk = key[:5]
        count = group["count"]
        mean = " ".join(f"{area}={group['sums'][area] / count:.9g}" for area in AREAS)
        extra = "".join(f" {k}={v}" for k, v in key[7])
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                     f"w={group['w']} l={group['l']} {mean}{extra} m={count} pre_layout=0")
    return lines


# A bank drawn as many equal MIMs or resistors is one line of m copies, which
# is exact for passives and keeps a bank of a hundred units one instance.
PASSIVE_MODELS = ("cap_cmim", "rppd")


def passive(text, where):
    fields = text.split()
    models = [index for index, field in enumerate(fields) if field in PASSIVE_MODELS]
    if len(models) != 1 or models[0] < 3:
        raise PortError(f"{where}: not a passive device: {text}")
    index = models[0]
    parameters = []
    for field in fields[index + 1:]:
        match = PARAMETER.match(field)
        if not match:
            raise PortError(f"{where}: {field} is not a parameter")
        if match.group(1).lower() == "m":
            raise PortError(f"{where}: a passive with m")
        parameters.append(field)
    return fields[0], (fields[index], tuple(fields[1:index]), tuple(parameters))


def merge_passives(passives):
    groups = {}
    for name, key in passives:
        groups.setdefault(key, [name, 0])[1] += 1
    lines = []
    for (model, nets, parameters), (name, count) in groups.items():
        copies = f" m={count}" if count > 1 else ""
        lines.append(f"{name} {' '.join(nets)} {model} {' '.join(parameters)}{copies}")
    return lines


def rename(schematic, extracted):
    cell, order = schematic_ports(schematic, "schematic")
    number, fields = subckt_lines(extracted, "extraction")
    ports = fields[2:]
    if sorted(ports) != sorted(order):
        raise PortError(
            f"extraction:{number}: ports {' '.join(ports)} are not the schematic's "
            f"{' '.join(order)}")

    body = []
    devices = []
    passives = []
    ends = 0
    for count, line in enumerate(extracted, 1):
        text = FLOATING.sub("", line.rstrip())
        if not text or text.startswith("*") or count == number:
            continue
        if text.lower().startswith(".ends"):
            ends += 1
            continue
        if not ELEMENT.match(text):
            raise PortError(f"extraction:{count}: not a device or capacitor: {text}")
        if text[0] in "Xx" and text.split()[5:6] and text.split()[5].startswith("sg13_"):
            devices.append(device(text, f"extraction:{count}"))
            continue
        if text[0] in "Xx" and any(field in PASSIVE_MODELS for field in text.split()):
            passives.append(passive(text, f"extraction:{count}"))
            continue
        body.append(text)
    if ends != 1:
        raise PortError(f"extraction: {ends} .ends lines, expected 1")
    body = merge(devices) + merge_passives(passives) + body
    if not any(text[0] in "Xx" for text in body):
        raise PortError("extraction: no devices")

    # A net that only capacitors reach leaves the operating point singular,
    # so it gets a 1e15 ohm path to ground.
    wired = set(order)
    for text in body:
        if text[0] in "Xx":
            wired.update(field for field in text.split()[1:] if "=" not in field)
    floating = sorted({net for text in body if text[0] in "Cc"
                       for net in text.split()[1:3]} - wired)
    if "vss" not in order and floating:
        raise PortError("extraction: no vss port to hold floating nets")
    body += [f"Rfloat{index} {net} vss 1e15" for index, net in enumerate(floating)]

    header = [f"* {cell}, extracted by Magic, parallel fingers as m copies",
              f".subckt {cell} {' '.join(order)}"]
    return header + body + [f".ends {cell}"]


def main(arguments):
    if len(arguments) != 3:
        print("usage: ports.py SCHEMATIC EXTRACTED OUTPUT", file=sys.stderr)
        return 1
    schematic, extracted, output = arguments
    try:
        with open(schematic, encoding="ascii") as handle:
            schematic_text = handle.read().splitlines()
        with open(extracted, encoding="ascii") as handle:
            extracted_text = handle.read().splitlines()
        lines = rename(schematic_text, extracted_text)
    except (OSError, UnicodeDecodeError, PortError) as error:
        print(f"ports.py: {error}", file=sys.stderr)
        return 1
    with open(output, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
