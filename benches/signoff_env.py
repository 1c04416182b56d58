"""The settings that signoff passes a command bench, as command-line options.

signoff sets SIGNOFF_HEADER (the corner's model includes), SIGNOFF_NETLIST
(the cells under test), SIGNOFF_DIR (the bench's run folder) and SIGNOFF_VDD
for every corner; each option takes its default from that variable, so a
bench also runs by hand with the options given.
"""

import math
import os


def add_arguments(parser):
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))


def require(parser, args):
    """Stop with a usage error when the header, netlist, folder or supply is missing."""
    if not (args.header and args.netlist and args.dir) or math.isnan(args.vdd):
        parser.error("header, netlist, folder and vdd are needed (signoff sets them)")
