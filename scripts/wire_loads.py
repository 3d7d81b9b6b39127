import argparse
import re
import sys
from collections import defaultdict

# The top's own share of each net's capacitance: all that its extraction puts on the net, less
# what the leaves' extractions already put on the ports that the net joins. Coupling to any
# other net is counted as capacitance to ground.


def capacitance(path):
    total = defaultdict(float)
    with open(path) as netlist:
        for words in (line.split() for line in netlist):
            for net in words[1:3] if len(words) >= 4 and words[0][0] in "Cc" else []:
                total[net] += float(words[3])
    if not total:
        raise ValueError(f"{path} holds no capacitance")
    return total


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"no .subckt {name}")
    lines = match.group(1).replace("\n+", " ").splitlines()
    return lines[0].split(), [line.split() for line in lines[1:] if line[:1] and line[0] in "xX"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the top's wire capacitance on each net between leaves")
    parser.add_argument("schematic", help="cells/purediff_ota.spice or cells/purediff_ota_chop.spice")
    parser.add_argument("--top", default="build/extracted/{cell}.spice")
    parser.add_argument("--leaves", default="build/extracted/{cell}.spice")
    parser.add_argument("--prefix", default="xmacro_", help="the extraction's name for nets of the wiring level")
    args = parser.parse_args(argv)
    try:
        with open(args.schematic) as schematic:
            text = schematic.read()
        name = args.schematic.split("/")[-1].removesuffix(".spice")
        ports, instances = subcircuit(text, name + "_split")
        top, leaf_share = capacitance(args.top.format(cell=name)), defaultdict(float)
        for cell, nets in ((words[-1], words[1:-1]) for words in instances if "=" not in words[-1]):
            with open(f"cells/{cell}.spice") as source:
                leaf_ports, _ = subcircuit(source.read(), cell)
            own = capacitance(args.leaves.format(cell=cell))
            for port, net in zip(leaf_ports, nets):
                leaf_share[net] += own.get(port, 0.0)
    except (OSError, ValueError) as error:
        sys.exit(f"wire_loads: {error}")

    # Ports of the wiring level are named in the extraction as the top's nets that join
    # them (cmc_amp and cmc_core are both cmc), and the top's share of such a net is split
    # evenly between them.
    outer = dict(zip(ports, subcircuit(text, name)[1][0][1:-1]))
    groups = defaultdict(list)
    for net in (net for net in leaf_share if net not in ("avdd", "avss")):
        groups[outer.get(net, args.prefix + net)].append(net)
    for joined, nets in sorted(groups.items()):
        if joined not in top:
            sys.exit(f"wire_loads: no net {joined} in the top's extraction")
        share = (top[joined] - sum(leaf_share[net] for net in nets)) / len(nets)
        for net in nets:
            print(f"{net} = {max(share, 0.0) * 1e15:.1f}f")


if __name__ == "__main__":
    main()
