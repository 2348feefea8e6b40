# ----------------------------------------------------------------------------
# gds.py
# Shared reading of the block GDS files
# ----------------------------------------------------------------------------

import sys


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops)
        sys.exit(f"error: {path} has {len(tops)} top cells ({names})")
    return tops[0]
