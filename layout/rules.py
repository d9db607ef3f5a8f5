import argparse
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SOURCE = re.compile(r"^\s*(\d+)/(\d+)")


class RuleError(Exception):
    pass


def kit_layers(names):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be found")
    path = Path(root) / LAYER_MAP
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer map {path}: {error}")

    found = {}
    for entry in tree.iter("properties"):
        match = SOURCE.match(entry.findtext("source") or "")
        name = (entry.findtext("name") or "").strip()
        if match and name in names:
            found[name] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in names if name not in found]
    if missing:
        raise RuleError(f"the layer map {path} has no {', '.join(missing)}")
    return found


def load(paths, cell_name):
    layout = db.Layout()
    dbu = None
    for path in paths:
        if not Path(path).is_file():
            raise RuleError(f"{path}: no such file")
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: cannot read: {error}")
        # a second file with another database unit rescales the layout without moving the shapes read before
        if dbu is not None and abs(layout.dbu - dbu) > 1e-12:
            raise RuleError(f"{path}: database unit {layout.dbu} um differs from {dbu} um of the files before it")
        dbu = layout.dbu

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {', '.join(map(str, paths))}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if not tops:
        raise RuleError(f"no cell in {', '.join(map(str, paths))}")
    if len(tops) > 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        raise RuleError(f"several top cells ({names}), so --cell must name one")
    return layout, layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def run(rule, description, check):
    """Command line of a rule check: 0 passes, 1 is a violation, 2 is any error."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", nargs="+", help="GDS files, read into one layout")
    parser.add_argument("--cell", help="top cell (needed when there are several)")
    args = parser.parse_args()
    try:
        return check(args.gds, args.cell)
    except RuleError as error:
        print(f"{rule}: ERROR {error}")
        return 2
    # a crash must not exit 1, which stands for a violation
    except Exception as error:
        print(f"{rule}: ERROR {type(error).__name__}: {error}")
        return 2
