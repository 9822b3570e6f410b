import re
import sys

SUPPLIES = {"VDD", "VSS", "VRING", "0", "GND"}


def local_nets(lines, ports):
    nets = set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        kind = fields[0][0].upper()
        if kind == "N":
            nets.update(fields[1:5])
        elif kind in "RCLVI":
            nets.update(fields[1:3])
        elif kind == "X":
            nets.update(field for field in fields[1:-1] if "=" not in field)
    return sorted(nets - set(ports) - SUPPLIES)


def annotate(text):
    out = []
    body = []
    ports = None
    for line in text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            ports = match.group(2).split()
            body = []
            out.append(line)
            continue
        if ports is not None and re.match(r"\.ends", line, re.IGNORECASE):
            for net in local_nets(body, ports):
                out.append(f"Cw_{net} {net} VSS {{cwire*cscale}}")
            ports = None
            out.append(line)
            continue
        if ports is not None:
            body.append(line)
        out.append(line)
    if ports is not None:
        raise SystemExit("wireload: .subckt without .ends")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wireload.py NETLIST")
    with open(sys.argv[1]) as handle:
        sys.stdout.write(annotate(handle.read()))
