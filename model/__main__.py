"""python3 -m model, under signoff at one corner"""

import argparse
import sys

from margin import MarginError

from . import bench


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m model").parse_args(argv)
    try:
        figures = bench.run()
    except MarginError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
