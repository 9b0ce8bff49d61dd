"""A GDS file read for a check, which fails with the check's own message IDs: MISSING when there is no
such file, UNREADABLE when KLayout does not read it (a truncated or empty file) or, where one cell is
asked for, it holds not exactly one top cell."""
import os
import sys

import klayout.db as db


def read(path, missing, unreadable):
    if not os.path.isfile(path):
        sys.exit(f"{missing}: {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        sys.exit(f"{unreadable}: {path} does not read ({e})")
    return layout


def read_cell(path, missing, unreadable):
    """(layout, its one top cell)"""
    layout = read(path, missing, unreadable)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{unreadable}: {path} holds {len(tops)} top cells, not one")
    return layout, tops[0]
