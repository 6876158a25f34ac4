import argparse
import sys
from pathlib import Path

from .. import catalog
from ..cell import write_gds
from ..lef import write_lef
from ..template import load as load_template
from . import ROOT, GeneratorError, generate


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m waprex.cells",
                                     description="draw cells from their CDL and write GDS and LEF")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell in the catalogue)")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)

    names = args.cells or catalog.names()
    template = load_template(ROOT / "template" / "sg13g2_row.json")
    (args.out / "gds").mkdir(parents=True, exist_ok=True)
    (args.out / "lef").mkdir(parents=True, exist_ok=True)
    for name in names:
        try:
            result = generate(name)
        except GeneratorError as error:
            print(error, file=sys.stderr)
            return 1
        write_gds(result.drawing, args.out / "gds" / f"{name}.gds")
        write_lef(result, catalog.cell(name), template, args.out / "lef" / f"{name}.lef")
        drawing = result.drawing
        print(f"{name}: {drawing.width:.2f} x {drawing.height:.2f} um, "
              f"{drawing.width * drawing.height:.2f} um2, seed {result.seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
