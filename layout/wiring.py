import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# NETS
QUIET = ["n1", "xea_d1", "vfb", "xncc_ni"]
NOISY = ["ncg", "ncgb", "xea_pb", "xea_vcnb", "en", "enb", "vref", "vramp"]

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", re.IGNORECASE)
ELEMENTS = "xmrdqlvie"   # element lines that are read past; only capacitors count


class WiringError(Exception):
    pass


@dataclass
class Netlist:
    nets: set = field(default_factory=set)
    capacitors: list = field(default_factory=list)   # (net, net, farad)


def farad(text, line):
    found = NUMBER.fullmatch(text)
    if not found:
        raise WiringError(f"unreadable capacitance {text!r} in: {line}")
    return float(found.group(1)) * SUFFIX.get(found.group(2).lower(), 1.0)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)

    netlist = Netlist()
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if line.startswith("*") or first == ".ends":
            continue
        if first == ".subckt":
            netlist.nets.update(words[2:])
        elif first[0] == "c":
            if len(words) < 4 or "=" in words[3]:
                raise WiringError(f"capacitor without two nets and a value: {line}")
            netlist.capacitors.append((words[1], words[2], farad(words[3], line)))
            netlist.nets.update(words[1:3])
        elif first[0] in ELEMENTS:
            netlist.nets.update(word for word in words[1:] if "=" not in word)
        else:
            raise WiringError(f"unexpected line: {line}")
    if not netlist.capacitors:
        raise WiringError(f"{path}: no wiring capacitors")
    return netlist


# LOADS
@dataclass
class Load:
    net: str
    total: float                                       # farad, every capacitor on the net
    coupling: dict = field(default_factory=dict)      # farad to each named net


def load(netlist, net, others):
    if net not in netlist.nets:
        raise WiringError(f"no net {net} in the netlist")
    missing = [other for other in others if other not in netlist.nets]
    if missing:
        raise WiringError(f"no net {', '.join(missing)} in the netlist")
    found = Load(net, 0.0, {other: 0.0 for other in others})
    for a, b, value in netlist.capacitors:
        if a == b or net not in (a, b):
            continue
        found.total += value
        other = b if a == net else a
        if other in found.coupling:
            found.coupling[other] += value
    if found.total == 0:
        raise WiringError(f"net {net} has no wiring capacitance")
    return found


# REPORT
def table(loads, others):
    head = ["net", "total", *others, "sum"]
    rows = [head]
    for found in loads:
        parts = [found.coupling[other] for other in others]
        rows.append([found.net, *(f"{value * 1e15:.2f}" for value in [found.total, *parts, sum(parts)])])
    widths = [max(len(row[column]) for row in rows) for column in range(len(head))]
    return "\n".join("  ".join(text.rjust(width) for text, width in zip(row, widths)) for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wiring capacitance in fF of quiet nets, and their coupling to switching and reference nets.")
    parser.add_argument("netlist")
    parser.add_argument("--nets", nargs="+", default=QUIET)
    parser.add_argument("--to", nargs="+", default=NOISY)
    args = parser.parse_args(argv)
    try:
        netlist = read(args.netlist)
        loads = [load(netlist, net, args.to) for net in args.nets]
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(loads, args.to))
    return 0


if __name__ == "__main__":
    sys.exit(main())
