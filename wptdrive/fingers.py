"""Merge the parallel fingers of an extracted netlist into one device with m=.

Magic writes every finger of a transistor as a device of its own. Fingers with the same
model, gate, bulk, width and length whose drain and source join the same two nets are
parallel, and become one line with m = the finger count. Each terminal of the merged line
carries the mean diffusion area and perimeter of the fingers on that net, so that m times
it gives the net its drawn total. (Magic's own merge writes a net's whole area on one
merged device and lets m multiply it again.)

Cell names such as x0/swa become x0.swa, so that a probe v(xdut.x0.swa) reads the same
net as in the schematic.

    python3 -m wptdrive.fingers magic.spice merged.spice
"""
import re
import sys
from collections import OrderedDict

AREA_KEYS = {"ad", "as", "pd", "ps"}
CELL_PREFIX = re.compile(r"\bx(\d+)/")


class NetlistError(ValueError):
    pass


def parse_value(text):
    """A SPICE number with an optional scale suffix (k, m, u, n, p, f)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    suffix = match[2].lower()
    if suffix.startswith("meg"):
        return float(match[1]) * 1e6
    if suffix[:1] not in scale:
        raise NetlistError(f"unknown scale in {text!r}")
    return float(match[1]) * scale[suffix[:1]]


def is_transistor(fields):
    return len(fields) >= 6 and fields[0][:1].upper() == "X" and "fet" in fields[5]


def merge_lines(lines):
    """Merged netlist lines from ext2spice lines (continuations already joined)."""
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if not is_transistor(fields):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = {}
        for item in fields[6:]:
            if "=" not in item:
                raise NetlistError(f"{name}: unexpected field {item!r}")
            key, value = item.split("=", 1)
            params[key.lower()] = value
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{name}: no {key}=")
        count = parse_value(params.pop("m", "1"))
        if count != int(count) or count < 1:
            raise NetlistError(f"{name}: m={count} is not a whole count")
        key = (model, gate, bulk, params["w"], params["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "areas": {}, "other": {k: v for k, v in params.items() if k not in AREA_KEYS}}
            out.append(key)
        group = groups[key]
        group["count"] += int(count)
        for kind, (d_key, s_key) in {"area": ("ad", "as"), "perimeter": ("pd", "ps")}.items():
            for net, area_key in ((drain, d_key), (source, s_key)):
                value = parse_value(params.get(area_key, "0")) * count
                group["areas"][(kind, net)] = group["areas"].get((kind, net), 0.0) + value

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        count = group["count"]
        drain, source = group["drain"], group["source"]
        # a drain shorted to its source shares the net's diffusion between both terminals
        share = 2.0 if drain == source else 1.0
        terms = []
        for area_key, kind, net in (("ad", "area", drain), ("as", "area", source),
                                    ("pd", "perimeter", drain), ("ps", "perimeter", source)):
            total = group["areas"].get((kind, net), 0.0) / share
            terms.append(f"{area_key}={total / count:.9g}")
        other = " ".join(f"{k}={v}" for k, v in group["other"].items())
        line = f"{group['name']} {group['drain']} {item[1]} {group['source']} {item[2]} {item[0]} "
        line += " ".join(terms) + (" " + other if other else "")
        if count > 1:
            line += f" m={count}"
        merged.append(line)
    return merged


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge_netlist(text):
    text = CELL_PREFIX.sub(r"x\1.", text)
    lines = join_continuations(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    return "\n".join(merge_lines(lines)) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m wptdrive.fingers MAGIC.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as stream:
            merged = merge_netlist(stream.read())
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as stream:
        stream.write(f"* {source} with parallel fingers merged by wptdrive.fingers\n")
        stream.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
