"""Largest difference between an extracted capacitance of side P and its mirror image on side N."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bank_charge import cell_capacitors, side_difference as bank_side_difference  # noqa: E402
from spectrum import MeasureError, report  # noqa: E402


def mirror_map(pairs):
    """NAME=TWIN words as a dict that holds both directions."""
    twins = {}
    for word in pairs:
        name, twin = word.split("=")
        twins[name] = twin
        twins[twin] = name
    return twins


def side_difference(caps, twins):
    """(fF, pair, twin) of the largest |C(a, b) - C(twin a, twin b)|; nets not in twins are shared."""
    return bank_side_difference(caps, lambda net: twins.get(net, net))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--twins", required=True, help="side nets as P=N words, comma-separated")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)

    def compute():
        if not args.netlist or not os.path.isfile(args.netlist):
            raise MeasureError(f"no netlist {args.netlist} to read the capacitances from")
        twins = mirror_map(args.twins.split(","))
        with open(args.netlist) as stream:
            caps = cell_capacitors(stream.read(), args.cell)
        missing = sorted(net for net in twins if not any(net in key for key in caps))
        if missing:
            raise MeasureError(f"side nets with no capacitance: {' '.join(missing)}")
        difference, pair, twin = side_difference(caps, twins)
        print(f"largest side difference: {'-'.join(sorted(pair))} against {'-'.join(sorted(twin))}")
        return {"side_cap_diff_ff": difference}

    return report("side_caps", compute)


if __name__ == "__main__":
    sys.exit(main())
