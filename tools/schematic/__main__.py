# =============================================================================
# __main__.py  write leaf cell schematics into a folder
# =============================================================================

import argparse
import sys
from pathlib import Path

from . import div, out, pump, ring

CELLS = {**pump.CELLS, **ring.CELLS, **div.CELLS, **out.CELLS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.schematic",
                                     description="Write the generated leaf cell schematics as CELL.sch files.")
    parser.add_argument("outdir", type=Path, help="folder for the CELL.sch files")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write (default: all)")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)} (known cells: {', '.join(sorted(CELLS))})")

    args.outdir.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        CELLS[name]().write(args.outdir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
