"""python3 -m margin write_margin MODE | tcrit MODE | vmin | table"""

import argparse
import os
import sys

from . import MarginError, bench


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m margin")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("write_margin", "P, T_CRIT-RAW and the DR7 overlap of one sample"),
                       ("tcrit", "P and T_CRIT of one sample")):
        command = commands.add_parser(name, help=text)
        command.add_argument("mode", choices=["1v2", "0v9"])
    commands.add_parser("vmin", help="lowest supply of the 0.9 V mode at which P still exceeds T_CRIT")
    table = commands.add_parser("table", help="T_CRIT at the nominal sample of each corner, into doc/tcrit.rst")
    table.add_argument("--config", default="signoff/welltimed_sram.toml")
    table.add_argument("--output", default="doc/tcrit.rst")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "table":
            from . import table as tcrit_table
            tcrit_table.write(arguments.config, arguments.output)
        elif arguments.command == "vmin":
            from . import vmin
            bench.report(vmin.run(), os.environ.get("MARGIN_RESULT"))
        else:
            figures = bench.write_margin(arguments.mode, settle=arguments.command == "tcrit")
            bench.report(figures, os.environ.get("MARGIN_RESULT"))
    except MarginError as error:
        print(f"{arguments.command}: {error}", file=sys.stderr)
        if arguments.command != "table" and os.environ.get("MARGIN_RESULT"):
            bench.report({}, os.environ["MARGIN_RESULT"], error=str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
