"""Settings of a bench that signoff runs"""

import os
import sys
from pathlib import Path

from .corners import LIMITS, own_header

SETTINGS = ("netlist", "header", "dir", "corner", "vdd")


def add_arguments(parser):
    """The settings that signoff passes in its environment, and the switch to run without it"""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cells' netlists in one file (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and temperature (default $SIGNOFF_HEADER)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corners", type=int, default=2,
                        help="corners that run at once, which share the cores (default 2)")
    parser.add_argument("--own", action="store_true",
                        help="take the corner's models and vdd from the locked limits, outside signoff")


def resolve(args, name: str, limits: Path = LIMITS) -> int:
    """Write the corner's own header where asked; 0, or the exit status for a missing setting"""
    if args.own and args.corner:
        try:
            header_text, args.vdd = own_header(args.corner, limits)
        except KeyError:
            print(f"{name}: no corner {args.corner} in {limits}", file=sys.stderr)
            return 2
        except OSError as error:
            print(f"{name}: cannot read the limits: {error}", file=sys.stderr)
            return 2
        args.header = str(Path(args.dir) / "header.spice") if args.dir else None
        if args.header:
            Path(args.dir).mkdir(parents=True, exist_ok=True)
            Path(args.header).write_text(header_text)

    missing = [setting for setting in SETTINGS if getattr(args, setting) in (None, "")]
    if missing:
        print(f"{name}: no {', '.join(missing)}; run under signoff or give them", file=sys.stderr)
        return 2
    return 0


def names(text: str, known, what: str, name: str):
    """The names in a comma list, or None after saying which are unknown"""
    found = [item for item in text.split(",") if item]
    unknown = [item for item in found if item not in known]
    if unknown or not found:
        print(f"{name}: unknown {what} {', '.join(unknown) or '(none)'}; the {what}s are {', '.join(known)}",
              file=sys.stderr)
        return None
    return found
