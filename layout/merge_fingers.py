"""Merge the fingers of each extracted MOS device."""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sg13_(hv|lv)_(n|p)mos", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


def number(text):
    """A SPICE number such as 16u, 0.67712m or 3.04p."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    """The netlist with parallel fingers of one MOS joined into one device of ng fingers.

    Fingers are parallel when gate, bulk, model, length and the pair of drain and source nets agree.
    Drain and source are swapped where a finger is drawn the other way round, with their areas.
    """
    out, groups = [], defaultdict(list)
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and MOS.fullmatch(words[5]):
            name, drain, gate, source, bulk, model = words[:6]
            values = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                values[key.lower()] = value
            if "m" in values and number(values["m"]) != 1:
                raise ValueError(f"{name} has m={values['m']}, which is not merged")
            if drain > source:
                drain, source = source, drain
                for first, second in (("as", "ad"), ("ps", "pd")):
                    values[first], values[second] = values.get(second, "0"), values.get(first, "0")
            others = tuple(sorted((key, value) for key, value in values.items() if key not in SUMMED))
            key = (model.lower(), drain, gate, source, bulk, others)
            if key not in groups:
                out.append(key)
            groups[key].append(values)
        else:
            out.append(line)

    lines, count = [], 0
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, drain, gate, source, bulk, others = item
        fingers = groups[item]
        total = {key: sum(number(one.get(key, "1" if key == "ng" else "0")) for one in fingers) for key in SUMMED}
        sizes = (f"w={total['w'] * 1e6:.6g}u ng={int(round(total['ng']))} as={total['as'] * 1e12:.6g}p "
                 f"ad={total['ad'] * 1e12:.6g}p ps={total['ps'] * 1e6:.6g}u pd={total['pd'] * 1e6:.6g}u")
        rest = " ".join(f"{key}={value}" for key, value in others)
        lines.append(f"Xmerged{count} {drain} {gate} {source} {bulk} {model} {sizes} {rest}".rstrip())
        count += 1
    return "\n".join(lines) + "\n", sum(len(group) for group in groups.values()), count


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text, fingers, devices = merge(source.read_text())
    target.write_text(f"* {source.name} with the fingers of each MOS merged, written by layout/merge_fingers.py\n" + text)
    print(f"merged {fingers} MOS fingers into {devices} devices: {target}")


if __name__ == "__main__":
    main()
