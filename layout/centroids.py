import re
import sys

# (kind, gate, source and drain) by terminal nets; None stands for a net with no label
DEVICES = {
    "M1": ("nfet", "inp", {"tail", "stage1p"}),
    "M2": ("nfet", "inn", {"tail", "stage1n"}),
    "M5": ("nfet", "cms", {"etail", "nd"}),
    "M6": ("nfet", "vcm", {"etail", None}),
    "M3": ("pfet", "vbg", {"vdd", "stage1p"}),
    "M4": ("pfet", "vbg", {"vdd", "stage1n"}),
    "M7": ("pfet", "vbg", {"vdd", "nd"}),
    "M8": ("pfet", "vbg", {"vdd", None}),
}

GROUPS = [("M1/M2", ["M1", "M2"]), ("M5/M6", ["M5", "M6"]), ("M3/M4/M7/M8", ["M3", "M4", "M7", "M8"])]

# sky130's style ngspice() writes lscale in centimicrons times its lambda of 1e6
STYLE = "ngspice()"
LSCALE_UM = 1e-8


class ExtError(Exception):
    pass


def net(name):
    # magic names a net with no label after a point of it, ending in '#'
    return None if name.endswith("#") else name


def read(path):
    """Fingers of the .ext file at path, as (kind, gate, source and drain, x, y, w) in um."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ExtError(f"{path}: {error.strerror}")
    unit = None
    style = None
    fingers = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "style":
                style = fields[1]
            elif fields[0] == "scale":
                unit = float(fields[3]) * LSCALE_UM
            elif fields[0] == "device":
                fingers.append(finger(fields, line))
        except (IndexError, ValueError):
            raise ExtError(f"{path}:{number}: can't read '{line[:60]}'")
    if style != STYLE:
        raise ExtError(f"{path}: extract style {style}, not {STYLE}")
    if not unit or unit <= 0:
        raise ExtError(f"{path}: no length scale")
    return [(kind, gate, ends, x * unit, y * unit, w * unit) for kind, gate, ends, x, y, w in fingers]


def finger(fields, line):
    model = fields[2]
    kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
    x, y = int(fields[3]), int(fields[4])
    sizes = dict(re.findall(r"\b([lw])=(\d+)\b", line))
    nets = re.findall(r'"([^"]*)"', line)
    if kind is None or len(nets) != 4 or set(sizes) != {"l", "w"}:
        raise ValueError(line)
    length, width = int(sizes["l"]), int(sizes["w"])
    # the point is the lower left corner of the gate; every finger here is vertical
    return kind, net(nets[1]), frozenset(net(name) for name in nets[2:]), x + length / 2, y + width / 2, width


def devices(fingers):
    """Fingers of every device in DEVICES, by its name."""
    found = {}
    for name, (kind, gate, ends) in DEVICES.items():
        found[name] = [f for f in fingers if f[0] == kind and f[1] == gate and f[2] == frozenset(ends)]
        if not found[name]:
            raise ExtError(f"no fingers of {name} ({kind}, gate {gate})")
    return found


def centroids(fingers):
    """Width-weighted centroid and finger count of every device in DEVICES."""
    found = {}
    for name, own in devices(fingers).items():
        total = sum(f[5] for f in own)
        found[name] = (len(own), sum(f[3] * f[5] for f in own) / total, sum(f[4] * f[5] for f in own) / total)
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: centroids.py LAYOUT.ext", file=sys.stderr)
        return 2
    try:
        found = centroids(read(argv[0]))
    except ExtError as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1
    print(f"{'group':<12} {'device':<6} {'fingers':>7} {'x (um)':>9} {'y (um)':>9}")
    for group, names in GROUPS:
        for name in names:
            count, x, y = found[name]
            print(f"{group:<12} {name:<6} {count:>7} {x:>9.3f} {y:>9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
