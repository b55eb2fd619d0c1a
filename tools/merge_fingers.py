"""Merge the parallel fingers of an extracted netlist into one device each, for faster simulation.

Magic extracts every finger of a multi-finger transistor as its own device. Fingers that share gate, bulk,
model and length, and join the same two diffusion nets, are one transistor, so their widths, areas and
perimeters are summed and their count becomes nf. Dummies whose every terminal is one net carry no current
and load nothing, so they are dropped, transistors and the log core's dummy pnps alike. Capacitors and every
other line pass through unchanged.
"""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUMMED = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number with an optional SPICE scale suffix (1.39656k)."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parse_device(line):
    """Terminals, model and parameters of one extracted transistor line."""
    match = DEVICE.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    parameters = dict(PARAMETER.findall(rest))
    if not {"w", "l"} <= parameters.keys():
        raise ValueError(f"the transistor {name} has no w or l: {line!r}")
    try:
        values = {key: spice_number(value) for key, value in parameters.items()}
    except ValueError as error:
        raise ValueError(f"the transistor {name} has an unreadable size: {line!r}") from error
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "values": values}


def shorted(line):
    """A kit device whose terminals are all one net, such as a dummy pnp with base, collector and emitter on VSS."""
    words = line.split()
    if not words or not words[0].startswith("X"):
        return False
    model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
    return model is not None and model > 2 and len(set(words[1:model])) == 1


def merge(text):
    """The netlist with parallel fingers merged and shorted dummies dropped."""
    groups, lines = {}, []
    for line in text.split("\n"):
        if shorted(line):
            continue
        device = parse_device(line)
        if device is None:
            if line.startswith("X") and "fet" in line:
                raise ValueError(f"unparsed transistor line: {line!r}")
            lines.append(line)
            continue
        if device["drain"] == device["gate"] == device["source"] == device["bulk"]:
            continue
        key = (device["model"], device["gate"], device["bulk"], device["values"]["l"],
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = {**device, "values": {name: 0.0 for name in SUMMED}, "length": device["values"]["l"],
                           "fingers": 0}
            lines.append(key)
        merged = groups[key]

        # take each area and perimeter to the side it sits on, whichever way the finger was extracted
        flipped = device["drain"] != merged["drain"]
        for name in SUMMED:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flipped else name
            merged["values"][name] += device["values"].get(side, 0.0)
        merged["fingers"] += int(device["values"].get("nf", 1))

    # write each merged device where its first finger stood
    out = []
    for line in lines:
        if isinstance(line, tuple):
            device = groups[line]
            sizes = " ".join(f"{name}={device['values'][name]:.6g}" for name in SUMMED)
            out.append(f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                       f"{device['model']} {sizes} l={device['length']:.6g} nf={device['fingers']}")
        else:
            out.append(line)
    return "\n".join(out)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m tools.merge_fingers EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    print(f"merging parallel fingers of {source}")
    text = source.read_text()
    merged = merge(text)
    count = lambda netlist: sum(1 for line in netlist.split("\n") if line.startswith("X"))
    Path(target).write_text(merged)
    print(f"wrote {target}: {count(merged)} devices from {count(text)}")


if __name__ == "__main__":
    main(sys.argv)
