import re

import numpy as np

from measure import ArgumentParser, MeasureError, run

# a token runs to white space, except inside quotes or braces: ad='int((nf+1)/2) * W/nf * 0.29'
TOKEN = re.compile(r"""(?:[^\s'"{}]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")
MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")


class Device:
    def __init__(self, name, model, drain, gate, source, bulk):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk

    def vector(self, core, quantity):
        """The device's quantity as ngspice saves it, e.g. @m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8[ibs]."""
        return f"@m.{core}.{self.name}.m{self.model}[{quantity}]"


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None


def cell_devices(path, cell):
    """The kit MOS devices of one subcircuit in a SPICE netlist, in lower case."""
    lines = []
    for line in read_text(path).lower().splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    body, closed = None, False
    for line in lines:
        words = line.split()
        if body is None:
            if words[0] == ".subckt" and words[1:2] == [cell.lower()]:
                body = []
        elif words[0] == ".ends":
            closed = True
            break
        else:
            body.append(line)
    if body is None:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    if not closed:
        raise MeasureError(f"{path}: subcircuit {cell} has no .ends")

    devices = []
    for line in body:
        if not line.startswith("x"):
            continue
        tokens = TOKEN.findall(line)
        positional = [token for token in tokens if "=" not in token]
        if len(positional) != 6 or not MOS.fullmatch(positional[-1]):
            continue
        name, drain, gate, source, bulk, model = positional
        devices.append(Device(name, model, drain, gate, source, bulk))
    return devices


def select(devices, node, gate, path):
    """The mirror devices (pfets with their bulk on node) and the error pair's devices
    (nfets with gate on gate and one channel terminal on node), each with the sign of
    its drain side: +1 if its drain is on node, -1 if its source is."""
    mirror = [device for device in devices if "pfet" in device.model and device.bulk == node]
    pair = []
    for device in devices:
        if "nfet" not in device.model or device.gate != gate:
            continue
        if (device.drain == node) != (device.source == node):
            pair.append((device, 1 if device.drain == node else -1))
    if not mirror:
        raise MeasureError(f"{path}: no pfet with its bulk on {node}")
    if not pair:
        raise MeasureError(f"{path}: no nfet with its gate on {gate} and its drain or source on {node}")
    return mirror, pair


def read_raw(path):
    """Time and vectors of an ngspice ASCII raw file of one real analysis, by lower-case name.

    A name keeps no i() or v() around it.
    """
    lines = read_text(path).splitlines()
    header = {}
    number = 0
    while number < len(lines) and not lines[number].startswith("Variables:"):
        key, colon, value = lines[number].partition(":")
        if colon:
            header[key.strip().lower()] = value.strip()
        number += 1
    if number == len(lines):
        raise MeasureError(f"{path}: not an ngspice raw file (no Variables: line)")
    if "real" not in header.get("flags", "").split():
        raise MeasureError(f"{path}: not a real ASCII raw file (Flags: {header.get('flags', '')})")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if count < 2 or points < 2:
        raise MeasureError(f"{path}: {count} variables and {points} points, too few for an average")

    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line '{line.strip()}'")
        name = fields[1].lower()
        if re.fullmatch(r"[iv]\(.*\)", name):
            name = name[2:-1]
        names.append(name)
    start = number + 1 + count
    if len(names) != count or start >= len(lines) or not lines[start].startswith("Values:"):
        raise MeasureError(f"{path}: no Values: line after {count} variables")

    values = " ".join(lines[start + 1:]).split()
    if len(values) != points * (count + 1):
        raise MeasureError(f"{path}: {len(values)} numbers for {points} points of {count} variables")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: points are not numbered 0 to {points - 1}")
    table = table[:, 1:]
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: the data hold nan or inf")
    if names[0] != "time":
        raise MeasureError(f"{path}: the first variable is {names[0]}, not time")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase on every point")
    return time, {name: table[:, index] for index, name in enumerate(names)}


def average(time, values, start, stop):
    """Time average over start..stop, which must lie within the data."""
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s must increase")
    # ngspice ends a run of 10u at 9.999999999999999e-06
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start)


def script(mirror, pair, core):
    """An ngspice script that names every vector the figure needs in junction_saves."""
    names = [device.vector(core, quantity) for device in mirror for quantity in ("ibs", "ibd")]
    names += [device.vector(core, quantity) for device, _ in pair for quantity in ("id", "vds")]
    # a device a line keeps the lines short
    lines = ["*ng_script", ".control", "set junction_saves = ( )"]
    for first in range(0, len(names), 2):
        lines.append(f"set junction_saves = ( $junction_saves {' '.join(names[first:first + 2])} )")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def forward_ratio(time, vectors, mirror, pair, core, start, stop, path):
    """Forward junction current of the mirror over the error pair's current from the node, in %."""
    def vector(device, quantity):
        name = device.vector(core, quantity).lower()
        if name not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
        return vectors[name]

    # ibs and ibd are the junction currents of the netlist's source and drain, forward positive
    forward = sum(vector(device, "ibs") + vector(device, "ibd") for device in mirror)
    # id is the channel current from the higher terminal whichever way the netlist draws the
    # device, and vds is on the netlist's terminals, so its sign tells which terminal that is
    drawn = sum(side * np.sign(vector(device, "vds")) * vector(device, "id") for device, side in pair)
    forward, drawn = average(time, forward, start, stop), average(time, drawn, start, stop)
    if drawn <= 0:
        raise MeasureError(f"the error pair draws {drawn:g} A from the node, not a positive current")
    return 100 * forward / drawn


def main(argv):
    parser = ArgumentParser(prog="measure.junction")
    parser.add_argument("netlist", help="the netlist holding the cell, cells.spice of the run")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--core", required=True, help="instance path of the cell, e.g. xdut.xcore")
    parser.add_argument("--node", required=True, help="the diode node, on the mirror's bulks")
    parser.add_argument("--gate", required=True, help="the error pair's gate net")
    what = parser.add_mutually_exclusive_group(required=True)
    what.add_argument("--saves", help="write the ngspice script that names the vectors")
    what.add_argument("--raw", help="read the vectors from this ASCII raw file")
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--name", default="forward_ratio_pct")
    args = parser.parse_args(argv)

    core, node, gate = args.core.lower(), args.node.lower(), args.gate.lower()
    mirror, pair = select(cell_devices(args.netlist, args.cell), node, gate, args.netlist)
    if args.saves:
        try:
            with open(args.saves, "w") as file:
                file.write(script(mirror, pair, core))
        except OSError as error:
            raise MeasureError(f"{args.saves}: {error.strerror}") from None
        return []
    if args.start is None or args.stop is None:
        raise MeasureError("--raw needs --start and --stop")
    time, vectors = read_raw(args.raw)
    return [(args.name, forward_ratio(time, vectors, mirror, pair, core, args.start, args.stop, args.raw))]


if __name__ == "__main__":
    run("measure.junction", main)
