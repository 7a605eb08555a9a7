"""Merge the parallel transistor fingers of an extracted netlist into one device each.

Magic writes every finger as its own instance, and ngspice then evaluates 240
BSIM4 devices where the schematic has two, which makes a transient of the
amplifier about four times slower. Fingers with the same terminals, model and
length become one device with their widths, areas and perimeters summed and
nf counted, the form the schematic uses. Every other line passes unchanged.
"""

import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value, found {word!r}")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    return values


def merge(text, models=("nfet", "pfet")):
    lines = text.splitlines()
    groups = {}
    order = []
    kept = []
    for line in lines:
        words = line.split()
        is_device = (len(words) >= 6 and words[0][:1].lower() == "x"
                     and any(kind in words[5] for kind in models))
        if not is_device:
            kept.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        values = parameters(words[6:])
        if "nf" in values or "m" in values or "mult" in values:
            raise NetlistError(f"{words[0]} already carries a multiplier")
        for name in SUMMED + ("l",):
            if name not in values:
                raise NetlistError(f"{words[0]} has no {name}")

        # source and drain of a finger are interchangeable, so both orders share a group
        if drain > source:
            drain, source = source, drain
            values = {SWAPPED.get(name, name): value for name, value in values.items()}
        key = (drain, gate, source, body, model, values["l"], values["w"])
        if key not in groups:
            groups[key] = {name: 0.0 for name in SUMMED} | {"nf": 0}
            order.append((key, len(kept)))
            kept.append(None)
        group = groups[key]
        group["nf"] += 1
        for name in SUMMED:
            group[name] += float(values[name])

    for index, (key, position) in enumerate(order):
        drain, gate, source, body, model, length, _ = key
        group = groups[key]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in ("ad", "pd", "as", "ps", "w"))
        kept[position] = (f"Xmerged{index} {drain} {gate} {source} {body} {model} {sizes}"
                          f" l={length} nf={group['nf']}")
    return "\n".join(kept) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = merge(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    target.write_text(text)


if __name__ == "__main__":
    main()
