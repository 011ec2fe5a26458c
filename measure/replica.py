from measure import ArgumentParser, MeasureError, run
from measure.junction import cell_devices


def select(devices, gates, channel, path):
    """The nfets with their gate on one of gates and their drain and source on the two nets of
    channel, the fingers of each gate in netlist order; every gate must have one at least."""
    chosen = []
    for gate in gates:
        fingers = [device for device in devices
                   if "nfet" in device.model and device.gate == gate
                   and sorted((device.drain, device.source)) == sorted(channel)]
        if not fingers:
            raise MeasureError(f"{path}: no nfet with its gate on {gate} between {channel[0]} and {channel[1]}")
        chosen += fingers
    return chosen


def script(devices, instance):
    """An ngspice script that adds -$offset to each device's own delvto, read when it is
    first sourced: an offset in series with the gates is a threshold shift of the other sign."""
    lines = ["*ng_script", ".control", "if $?replica_read = 0", "  set replica_read = 1"]
    for index, device in enumerate(devices):
        lines.append(f"  let replica_base{index} = {device.vector(instance, 'delvto')}")
    lines.append("end")
    for index, device in enumerate(devices):
        lines.append(f"let replica_shift = replica_base{index} - $offset")
        lines.append(f"alter {device.vector(instance, 'delvto')} = $&replica_shift")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = ArgumentParser(prog="measure.replica")
    parser.add_argument("netlist", help="the netlist holding the cell, cells.spice of the run")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", required=True, help="instance path of the cell, e.g. xdut.xbias")
    parser.add_argument("--gates", required=True, nargs="+", help="the replica inputs' gate nets")
    parser.add_argument("--channel", required=True, nargs=2, help="the two nets of their drains and sources")
    parser.add_argument("--script", required=True, help="write the ngspice script here")
    args = parser.parse_args(argv)

    gates = [gate.lower() for gate in args.gates]
    channel = [net.lower() for net in args.channel]
    devices = select(cell_devices(args.netlist, args.cell), gates, channel, args.netlist)
    try:
        with open(args.script, "w") as file:
            file.write(script(devices, args.instance.lower()))
    except OSError as error:
        raise MeasureError(f"{args.script}: {error.strerror}") from None
    return []


if __name__ == "__main__":
    run("measure.replica", main)
