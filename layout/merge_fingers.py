"""Magic's extraction of a drawn cell with its parallel fingers merged, for simulation.

Magic writes a device a finger, and each costs ngspice a whole PSP evaluation at every
iteration. Fingers with the same gate, bulk, size and diffusion nets become one device
with m and the fingers' mean junctions, devices with every terminal on one net are
dropped, and the nets and capacitors stay as extracted.
"""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DRAIN = ("ad", "pd")
SOURCE = ("as", "ps")


def value(text):
    number = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not number:
        raise ValueError(f"unreadable value: {text}")
    return float(number.group(1)) * SCALE[number.group(2)]


def joined(lines):
    result = []
    for line in lines:
        if line.startswith("+"):
            if not result:
                raise ValueError("continuation before any line")
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line)
    return result


def transistor(words):
    return words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_") and "mos" in words[5]


def merge(lines):
    kept, groups = [], {}
    for line in joined(lines):
        words = line.split()
        if not words or not transistor(words):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if "m" in params or any(name not in params for name in DRAIN + SOURCE + ("w", "l")):
            raise ValueError(f"unexpected device: {line}")
        if drain == gate == source == bulk:
            continue

        # fingers drawn the other way round swap their drain and source junctions
        shape = tuple(sorted((name, text) for name, text in params.items() if name not in DRAIN + SOURCE))
        key = (model, gate, bulk, frozenset((drain, source)), shape)
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "fingers": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
            kept.append(key)
        group = groups[key]
        group["fingers"] += 1
        same = drain == group["drain"]
        for mine, other in zip(DRAIN, SOURCE):
            group[mine] += value(params[mine if same else other])
            group[other] += value(params[other if same else mine])

    text = []
    for item in kept:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, _, shape = item
        group = groups[item]
        count = group["fingers"]
        sizes = " ".join(f"{name}={text}" for name, text in shape)
        junctions = " ".join(f"{name}={group[name] / count:.6g}" for name in DRAIN + SOURCE)
        text.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {sizes} m={count} {junctions}")
    return text


def main(argv=None):
    source, target = (argv or sys.argv[1:])
    lines = Path(source).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    main()
