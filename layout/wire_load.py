#==============================================================================
# wire_load.py    Top-level wire load of the macro, per channel net
#==============================================================================

import argparse
import re
import sys

# Each block's ports on the channel's nets, as spice/capnull.spice wires them
INSTANCES = {
    "capnull_enable":  {"en": "en", "ien": "ien"},
    "capnull_bias":    {"en": "ien", "pb": "pb", "nb": "nb", "vok": "vok"},
    "capnull_core":    {"en": "ien", "inp": "vin", "inn": "fb", "pb": "pb", "nb": "nb",
                        "vout": "vout", "rzok": "rzok", "vok": "vok"},
    "capnull_ready":   {"en": "en", "vok": "vok", "pb": "pb", "rzok": "rzok", "ready": "ready"},
    "capnull_divider": {"vout": "vout", "fb": "fb"},
}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


def net_capacitance(path):
    """Capacitance on each net of an extracted netlist, coupling counted as to ground."""
    total = {}
    with open(path) as handle:
        for line in handle:
            match = CAPACITOR.match(line.strip())
            if match:
                first, second, value = match.group(1), match.group(2), float(match.group(3))
                for net in {first, second}:
                    total[net] = total.get(net, 0.0) + value
    if not total:
        raise ValueError(f"{path}: no capacitors")
    return total


def main():
    parser = argparse.ArgumentParser(description="Print the macro's top-level wiring on each channel net.")
    parser.add_argument("--folder", default="build/extracted")
    args = parser.parse_args()

    macro = net_capacitance(f"{args.folder}/capnull.spice")
    blocks = {}
    for cell, ports in INSTANCES.items():
        own = net_capacitance(f"{args.folder}/{cell}.spice")
        for port, net in ports.items():
            blocks[net] = blocks.get(net, 0.0) + own.get(port, 0.0)
    for net in sorted(blocks):
        if net not in macro:
            print(f"wire_load.py: net {net} not in the macro's netlist", file=sys.stderr)
            return 1
        print(f"{net:6s} {1e15 * (macro[net] - blocks[net]):7.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
