"""Merge the parallel fingers of an extracted cell into one multi-finger device each.

Magic writes every gate stripe as its own transistor, so M1's 100 fingers become 100 BSIM4
instances and the channel's benches run twice as long. Fingers on the same four nets (drain and
source either way round) with the same width and length become one device with w and nf summed,
as the schematic writes them and the kit's models expect; areas and perimeters are summed too.
Every capacitor, resistor and net is kept as Magic wrote it.
"""
import re
import sys
from collections import OrderedDict

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")
SUMMED = ("ad", "as", "pd", "ps")
TURNED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
# fingers narrower than this stay apart: ngspice found no model bin for a merged
# pfet_01v8_lvt of 0.42 um fingers
NARROWEST_MERGED_UM = 0.5


class NetlistError(ValueError):
    pass


def number(text):
    found = NUMBER.fullmatch(text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def parameters(fields, line):
    values = OrderedDict()
    for field in fields:
        if field.count("=") != 1:
            raise NetlistError(f"unparsed parameter {field!r} in: {line.strip()}")
        key, value = field.split("=")
        values[key.lower()] = value
    return values


def is_transistor(model):
    return "fet" in model


def merge(lines):
    """Lines of a flat extracted subcircuit in, the same subcircuit with merged fingers out."""
    header, devices, rest = [], OrderedDict(), []
    subcircuits = 0
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            (rest if subcircuits else header).append(line)
            continue
        if text.startswith("+"):
            raise NetlistError(f"continuation lines are not read: {text}")
        word = text.split()[0].lower()
        if word == ".subckt":
            subcircuits += 1
            header.append(line)
            continue
        if word == ".ends":
            rest.append(line)
            continue
        if subcircuits != 1:
            raise NetlistError(f"outside one subcircuit: {text}")
        kind = word[0]
        if kind not in "xcr":
            raise NetlistError(f"unexpected element: {text}")
        fields = text.split()
        if kind != "x" or len(fields) < 6 or not is_transistor(fields[5]):
            rest.append(line)
            continue
        name, drain, gate, source, body, model = fields[:6]
        values = parameters(fields[6:], line)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"a transistor without w or l: {text}")
        width = number(values["w"])
        if width < NARROWEST_MERGED_UM:
            rest.append(line)
            continue
        others = tuple((key, value) for key, value in values.items() if key not in SUMMED + ("w", "l", "nf"))
        key = (model, gate, body, tuple(sorted((drain, source))), width, number(values["l"]), others)
        devices.setdefault(key, []).append((name, drain, source, values))
    if subcircuits != 1 or not rest or rest[-1].split()[0].lower() != ".ends":
        raise NetlistError("expected exactly one subcircuit, closed by .ends")

    merged = []
    for (model, gate, body, _, width, length, others), fingers in devices.items():
        name, drain, source, _ = fingers[0]
        count = sum(number(values.get("nf", "1")) for _, _, _, values in fingers)
        sums = dict.fromkeys(SUMMED, 0.0)
        for _, finger_drain, _, values in fingers:
            # a finger drawn the other way round brings its source area to the drain
            turned = finger_drain != drain
            for key in SUMMED:
                sums[key] += number(values.get(TURNED[key] if turned else key, "0"))
        extra = "".join(f" {key}={value}" for key, value in others)
        merged.append(
            f"{name} {drain} {gate} {source} {body} {model}"
            f" ad={sums['ad']:.6g} pd={sums['pd']:.6g} as={sums['as']:.6g} ps={sums['ps']:.6g}"
            f" w={width * len(fingers):.6g} l={length:.6g} nf={count:g}{extra}\n"
        )
    return header + merged + rest


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = arguments
    with open(source) as handle:
        lines = handle.readlines()
    out = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* merged from {source} by scripts/merge_fingers.py\n")
        handle.writelines(out)


if __name__ == "__main__":
    main(sys.argv[1:])
