# =============================================================================
#  ports.py : name the extracted core and order its ports
# =============================================================================

import re
import sys

CELL = "pa_core"
FLOATING = re.compile(r"\s*\$\s*\*\*FLOATING\s*$")
ELEMENT = re.compile(r"^[XxCcRr]\S*\s")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Summed over the fingers of a merged device
SUMMED = ("w", "as", "ad", "ps", "pd")


class PortError(Exception):
    pass


def subckt_lines(lines, path):
    found = [(number, line.split()) for number, line in enumerate(lines, 1)
             if line.lower().startswith(".subckt")]
    if len(found) != 1:
        raise PortError(f"{path}: {len(found)} .subckt lines, expected 1")
    return found[0]


def schematic_ports(lines, path):
    for line in lines:
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == CELL:
            return fields[2:]
    raise PortError(f"{path}: no .subckt {CELL}")


def value(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALES:
        raise PortError(f"{where}: {text} is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


# Magic gives a merged device as one finger with M copies. The kit's model
# takes M as a multiplier, but its transient then differs from the fingers
# drawn apart, so the device is written as the schematic writes it: total
# width, ng fingers and the summed junction areas and perimeters.
def fingers(text, where):
    fields = text.split()
    values = {}
    kept = []
    for field in fields[1:]:
        match = PARAMETER.match(field)
        if match:
            values[match.group(1).lower()] = match.group(2)
        else:
            kept.append(field)
    copies = values.pop("m", "1")
    try:
        count = int(copies)
    except ValueError:
        raise PortError(f"{where}: M={copies} is not a whole number") from None
    if count < 1:
        raise PortError(f"{where}: M={copies}")
    if count == 1:
        return text
    if "ng" in values:
        raise PortError(f"{where}: both M and ng")
    for name in SUMMED:
        if name not in values:
            raise PortError(f"{where}: merged device has no {name}")
        values[name] = f"{value(values[name], where) * count:.6g}"
    values["ng"] = str(count)
    parameters = [f"{name}={values[name]}" for name in values]
    return " ".join([fields[0]] + kept + parameters)


def rename(schematic, extracted):
    order = schematic_ports(schematic, "schematic")
    number, fields = subckt_lines(extracted, "extraction")
    ports = fields[2:]
    if sorted(ports) != sorted(order):
        raise PortError(
            f"extraction:{number}: ports {' '.join(ports)} are not the schematic's "
            f"{' '.join(order)}")

    body = []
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
        if text[0] in "Xx":
            text = fingers(text, f"extraction:{count}")
        body.append(text)
    if ends != 1:
        raise PortError(f"extraction: {ends} .ends lines, expected 1")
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

    header = [f"* {CELL}, extracted by Magic with parallel fingers merged",
              f".subckt {CELL} {' '.join(order)}"]
    return header + body + [f".ends {CELL}"]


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
