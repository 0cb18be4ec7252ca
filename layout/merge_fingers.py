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


def schematic_names(text):
    """Schematic MOS names by model, drain and source pair, gate, bulk and length.

    A connection that two schematic devices share names neither.
    """
    names = defaultdict(list)
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and MOS.fullmatch(words[5]):
            name, drain, gate, source, bulk, model = words[:6]
            length = [word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("l=")]
            if len(length) != 1:
                raise ValueError(f"{name} has no single length")
            key = (model.lower(), min(drain, source), gate, max(drain, source), bulk, number(length[0]))
            names[key].append(name)
    return {key: found[0] for key, found in names.items() if len(found) == 1}


def merge(text, schematic=None):
    """The netlist with parallel fingers of one MOS joined into one device of ng fingers.

    Fingers are parallel when gate, bulk, model, length and the pair of drain and source nets agree.
    Drain and source are swapped where a finger is drawn the other way round, with their areas.
    Given the schematic, a merged device whose connections and length match exactly one schematic
    device takes that device's name, so that a bench can read its current. The rest are numbered.
    """
    known = schematic_names(schematic) if schematic is not None else {}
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

    lines, count, taken = [], 0, {}
    for item in out:
        if not isinstance(item, str):
            model, drain, gate, source, bulk, others = item
            length = dict(others).get("l")
            if length is not None:
                name = known.get((model, drain, gate, source, bulk, number(length)))
                if name is not None:
                    taken[name] = taken.get(name, 0) + 1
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
        length = dict(others).get("l")
        name = known.get((model, drain, gate, source, bulk, number(length))) if length is not None else None
        if name is None or taken[name] != 1:
            name = f"Xmerged{count}"
            count += 1
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} {sizes} {rest}".rstrip())
    return "\n".join(lines) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED [SCHEMATIC]")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    schematic = Path(sys.argv[3]).read_text() if len(sys.argv) == 4 else None
    text, fingers, devices = merge(source.read_text(), schematic)
    target.write_text(f"* {source.name} with the fingers of each MOS merged, written by layout/merge_fingers.py\n" + text)
    print(f"merged {fingers} MOS fingers into {devices} devices: {target}")


if __name__ == "__main__":
    main()
