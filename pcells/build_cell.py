# ------------------------------------------------------------------------
# build_cell.py  Layout entry script: stick file to GDS
# ------------------------------------------------------------------------

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import sticks  # noqa: E402



def main(cell_name, out):
    source = Path("cells") / cell_name / f"{cell_name}.sticks"
    try:
        spec = sticks.compile_file(source, out)
    except sticks.StickError as error:
        sys.stderr.write(f"sticks: {error}\n")
        sys.exit(1)
    if spec.name != cell_name:
        sys.stderr.write(f"sticks: {source} describes cell {spec.name}, not {cell_name}\n")
        os.remove(out)
        sys.exit(1)
    print(sticks.describe(spec))


# klayout -zz -r passes cell and out with -rd; plain Python takes them as arguments
if "cell" in globals() and "out" in globals():
    main(cell, out)  # noqa: F821
elif __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: build_cell.py CELL OUT.gds")
    main(sys.argv[1], sys.argv[2])
