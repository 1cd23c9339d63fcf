import math
import re
import sys
from collections import OrderedDict

# Magic lists every drawn MIM unit as its own cap_cmim, and each one brings the kit model's
# series node. The DAC's 1156 units a side then slow the whole-converter transient by about
# half. Parallel units of one size between the same two nets become one device with their
# summed area and perimeter, as the schematic's strips were; every wiring capacitor stays.

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$")


def size(text):
    values = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)u\b", text))
    if set(values) != {"w", "l"} or re.sub(r"\b[wl]=[0-9.eE+-]+u\b", "", text).strip():
        raise SystemExit("unexpected cap_cmim parameters: " + text)
    return float(values["w"]), float(values["l"])


def strip(count, w, l):
    area = count * w * l
    half_perimeter = count * (w + l)
    length = (half_perimeter - math.sqrt(half_perimeter ** 2 - 4 * area)) / 2
    return area / length, length


def merge(lines):
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            kept.append(line)
            continue
        name, plus, minus, params = match.groups()
        key = (plus, minus, size(params))
        if key not in groups:
            groups[key] = (name, 0)
            kept.append(key)
        groups[key] = (groups[key][0], groups[key][1] + 1)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        plus, minus, (w, l) = item
        name, count = groups[item]
        if count > 1:
            w, l = strip(count, w, l)
        out.append("%s %s %s cap_cmim w=%.9gu l=%.9gu" % (name, plus, minus, w, l))
    return out


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.read().splitlines()
    with open(target, "w") as handle:
        handle.write("* parallel MIM units merged by layout/merge_units.py\n")
        handle.write("\n".join(merge(lines)) + "\n")
