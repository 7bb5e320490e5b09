"""Command line of drawdown-sizer"""

import argparse
import os
import sys
from pathlib import Path

from .layout import LayoutError, build_layouts
from .modelcheck import CheckError, gate, pending_rows, report, run_check
from .models import ModelError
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
    command = commands.add_parser("models", help="check the equation models against ngspice on one CB branch")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--sizing", help="sizing file (default: sizing/KIT.toml)")
    command.add_argument("--out", help="run folders (default: build/models/KIT)")
    command.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs side by side")
    command.add_argument("--typical-only", action="store_true",
                         help="leave out the BJT corners that only show the 1-point trim")
    command.add_argument("--report", help="write a short report to this file")
    command.add_argument("--pending", default="signoff/pending",
                         help="pending list whose sensor:models rows may miss (default: signoff/pending)")
    arguments = parser.parse_args(argv)

    source = arguments.sizing or f"sizing/{arguments.kit}.toml"
    try:
        sizing = load_sizing(source)
        if sizing["kit"]["name"] != arguments.kit:
            raise SizingError(f"{source}: sized for kit '{sizing['kit']['name']}', not '{arguments.kit}'")
        if arguments.command == "models":
            return models_command(arguments, sizing, argv)
        if arguments.command == "render":
            default = f"build/netlists/{arguments.kit}" + ("_ideal" if arguments.ideal_switches else "")
            out = arguments.out or default
            for path in render_all(sizing, source, out, arguments.ideal_switches):
                print(f"wrote {path}")
        else:
            out = arguments.out or f"build/layout/{arguments.kit}"
            for path in build_layouts(sizing, source, Path.cwd(), out):
                print(f"wrote {path}")
    except (SizingError, LayoutError, CheckError, ModelError) as error:
        print(f"drawdown-sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


def models_command(arguments, sizing, argv):
    """Run the model checks; exit 1 when a row misses its bound and is not
    listed as unmet on the pending list."""
    listed = pending_rows(arguments.pending)
    out = arguments.out or f"build/models/{arguments.kit}"
    result = run_check(sizing, out, arguments.workers, not arguments.typical_only)
    for row, entry in result["rows"].items():
        standing = "met" if entry["met"] else ("missed, listed as unmet" if row in listed else "MISSED")
        print(f"{row} = {entry['figure']:+.4g} {entry['unit']}, bound {entry['bound']:g} {entry['unit']}: {standing}")
    if arguments.report:
        command = "drawdown-sizer " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(arguments.report).write_text(report(result, command))
        print(f"wrote {arguments.report}")
    failed = gate(result, listed)
    if failed:
        print(f"drawdown-sizer: rows missed and not listed as unmet: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
