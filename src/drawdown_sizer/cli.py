"""Command line of drawdown-sizer"""

import argparse
import sys
from pathlib import Path

from .layout import LayoutError, build_layouts
from .render import render_all
from .sizing import SizingError, load_sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drawdown-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("render", "write the cell netlists"), ("layout", "draw the cell layouts with Magic or KLayout")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--kit", default="sky130")
        command.add_argument("--sizing", help="sizing file (default: sizing/KIT.toml)")
        command.add_argument("--out", help="output folder (default: build/netlists/KIT or build/layout/KIT)")
        if name == "render":
            command.add_argument("--ideal-switches", action="store_true",
                                 help="write ideal switches in place of the MOS devices, for test decks only")
    arguments = parser.parse_args(argv)

    source = arguments.sizing or f"sizing/{arguments.kit}.toml"
    try:
        sizing = load_sizing(source)
        if sizing["kit"]["name"] != arguments.kit:
            raise SizingError(f"{source}: sized for kit '{sizing['kit']['name']}', not '{arguments.kit}'")
        if arguments.command == "render":
            default = f"build/netlists/{arguments.kit}" + ("_ideal" if arguments.ideal_switches else "")
            out = arguments.out or default
            for path in render_all(sizing, source, out, arguments.ideal_switches):
                print(f"wrote {path}")
        else:
            out = arguments.out or f"build/layout/{arguments.kit}"
            for path in build_layouts(sizing, source, Path.cwd(), out):
                print(f"wrote {path}")
    except (SizingError, LayoutError) as error:
        print(f"drawdown-sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
