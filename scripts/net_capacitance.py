#!/usr/bin/env python3
"""Total wiring capacitance of named nets in an extracted netlist, with the part to gnd."""
import argparse
import collections


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    total = collections.Counter()
    to_ground = collections.Counter()
    with open(args.netlist) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].lower().startswith("cw"):
                continue
            first, second, farads = fields[1], fields[2], value(fields[3])
            for net, other in ((first, second), (second, first)):
                total[net] += farads
                if other == "gnd":
                    to_ground[net] += farads
    for net in args.nets:
        if net not in total:
            raise SystemExit("no wiring capacitance on net %s" % net)
        print("%s = %.1f fF (%.1f fF to gnd)" % (net, total[net] * 1e15, to_ground[net] * 1e15))


if __name__ == "__main__":
    main()
