import argparse
import sys
from pathlib import Path

from farsen import design
from farsen.blocks.cells import CELLS
from farsen.kits import KitError, load_kit
from farsen.primitives import SizeError
from farsen.ring_taps import RingError, check
from farsen.writers import klayout, magic

WRITERS = {"magic": magic, "klayout": klayout}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farsen.layout", description="draw cells and write their GDS")
    parser.add_argument("kit")
    parser.add_argument("cells", nargs="+", help="cell names, or all that have sizes on the kit")
    parser.add_argument("--out", default=None, help="folder for the GDS, and the .mag where Magic writes it (default build/KIT)")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        writer = WRITERS.get(kit.data.get("writer"))
        if writer is None:
            raise KitError(f"kit {kit.name} names writer {kit.data.get('writer')!r}, known writers: {', '.join(WRITERS)}")
        names = design.sized(kit.name, CELLS) if args.cells == ["all"] else args.cells
        for name in names:
            if name not in CELLS:
                raise SizeError(f"unknown cell {name}, known cells: {', '.join(CELLS)}")
            layout = CELLS[name](kit)
            check(kit, layout)
            gds = writer.write(kit, layout, Path(args.out or f"build/{kit.name}"))
            x0, y0, x1, y1 = layout.bbox()
            print(f"{name}: {gds} {x1 - x0:.3f} x {y1 - y0:.3f} um")
    except (KitError, SizeError, RingError, magic.MagicError, klayout.KlayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
