"""Join the fingers of Magic's extracted netlist back into the schematic's devices.

Magic writes every finger as a device of its own, which made the trim bench's 64-point DC sweep six times slower
on the drawn output stage. Fingers with the same model, length, gate, bulk and pair of diffusion nets are joined,
as LVS joins them. Where the schematic has several instances on those nets (a matched device drawn as several
instances, because the kit draws each instance's length and width on its own), the fingers are dealt out to them
in the order Magic wrote them, by each instance's finger count, and every joined device takes its schematic
instance's name, so that a bench can probe it. Wiring capacitors and every other line are copied unchanged.
"""

import argparse
import re
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def key_of(model, drain, gate, source, bulk, length):
    return (model.lower(), gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())),
            round(number(length) * 1e9))


def schematic_devices(lines):
    """MOS instances of the schematic's subcircuit: key, then (name, fingers, width) in the schematic's order."""
    devices = {}
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match or not match.group(6).lower().startswith("sg13_"):
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = dict(PARAMETER.findall(rest))
        if "m" in parameters:
            raise SystemExit(f"merge_fingers: m= on schematic device {name}")
        key = key_of(model, drain, gate, source, bulk, parameters["l"])
        devices.setdefault(key, []).append((name, int(parameters.get("ng", "1")), number(parameters["w"])))
    return devices


def merge(lines, schematic=None):
    """The joined netlist's lines and its number of devices.

    With schematic (the lines of the cell's schematic), fingers are dealt out to its instances and named after
    them; fingers that no schematic instance takes (shorted dummies) stay joined under Magic's first name.
    """
    groups = {}
    out = []
    for line in lines:
        match = DEVICE.match(line)
        if not match or not match.group(6).startswith("sg13_"):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = dict(PARAMETER.findall(rest))
        if set(parameters) - {"w", "l", "ng", "ad", "as", "pd", "ps", "pre_layout"}:
            raise SystemExit(f"merge_fingers: unexpected parameters in {line!r}")
        key = key_of(model, drain, gate, source, bulk, parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "model": model, "gate": gate, "bulk": bulk, "drain": drain,
                           "source": source, "length": parameters["l"],
                           "pre_layout": parameters.get("pre_layout"), "fingers": []}
            out.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        fingers = int(parameters.get("ng", "1"))
        width = number(parameters["w"])
        share = 1.0 / fingers
        # Magic writes one finger a line, so ng is 1 here; a line of several still counts as that many
        for _ in range(fingers):
            group["fingers"].append({
                "w": width * share,
                "ad": number(parameters["as" if flipped else "ad"]) * share,
                "as": number(parameters["ad" if flipped else "as"]) * share,
                "pd": number(parameters["ps" if flipped else "pd"]) * share,
                "ps": number(parameters["pd" if flipped else "ps"]) * share,
            })

    named = schematic_devices(schematic) if schematic is not None else {}
    taken = set()
    text = []
    count = 0
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        instances = named.get(item)
        if instances:
            taken.add(item)
            wanted = sum(fingers for _, fingers, _ in instances)
            if wanted != len(group["fingers"]):
                raise SystemExit(f"merge_fingers: {len(group['fingers'])} fingers drawn for "
                                 f"{', '.join(name for name, _, _ in instances)}, the schematic has {wanted}")
            parts, start = [], 0
            for name, fingers, width in instances:
                part = group["fingers"][start:start + fingers]
                drawn = sum(finger["w"] for finger in part)
                if abs(drawn / width - 1) > 0.01:
                    raise SystemExit(f"merge_fingers: {name} is {drawn * 1e6:.4g}u wide as drawn, {width * 1e6:.4g}u "
                                     f"in the schematic")
                parts.append((name, part))
                start += fingers
        else:
            parts = [(group["name"], group["fingers"])]
        for name, part in parts:
            total = {field: sum(finger[field] for finger in part) for field in ("w", "ad", "as", "pd", "ps")}
            line = (f"{name} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']} "
                    f"w={total['w'] * 1e6:.6g}u l={group['length']} ng={len(part)} "
                    f"ad={total['ad'] * 1e12:.6g}p as={total['as'] * 1e12:.6g}p "
                    f"pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u")
            if group["pre_layout"] is not None:
                line += f" pre_layout={group['pre_layout']}"
            text.append(line)
            count += 1

    missing = [name for key, instances in named.items() if key not in taken for name, _, _ in instances]
    if missing:
        raise SystemExit(f"merge_fingers: no drawn fingers for schematic devices {', '.join(missing)}")
    return text, count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="Magic's netlist, from signoff extract")
    parser.add_argument("target", type=Path)
    parser.add_argument("--schematic", type=Path, help="the cell's schematic, whose instances the fingers are dealt to")
    args = parser.parse_args()

    lines = args.source.read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers: no subcircuit in {args.source}")
    schematic = args.schematic.read_text().splitlines() if args.schematic else None
    text, devices = merge(lines, schematic)
    header = f"* generated by layout/merge_fingers.py from {args.source.name}, {devices} devices; do not edit"
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join([header] + text) + "\n")


if __name__ == "__main__":
    main()
