"""Area of each layer of a drawn cell that its mirror image about the vertical axis does not cover."""

import argparse
import os
import pathlib
import re
import sys

import klayout.db as db

# Drawn layers compared, by their names in the kit's KLayout LVS deck
LAYERS = ["nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2",
          "via2", "met3", "capm", "via3", "met4"]

DECK = "sky130A/libs.tech/klayout/lvs/sky130.lvs"


def deck_layers(deck):
    """Layer and datatype of each name in LAYERS, from the deck's input() and polygons() lines."""
    found = {}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(?:input|polygons)\(\s*(\d+)\s*,\s*(\d+)\s*\)")
    for line in pathlib.Path(deck).read_text().splitlines():
        match = pattern.match(line)
        if match and match.group(1) not in found:
            found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise ValueError(f"{deck} defines no layer {', '.join(missing)}")
    return {name: found[name] for name in LAYERS}


def read(gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"cannot read {gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def compare(gds, layers, regions=(), band=0.0, listing=0):
    """Rows of (layer, drawn, one-sided outside, in the region, in the axis band) in um2, and the axis in um.

    The axis is the centre of the top cell's bounding box. The mirror x -> left + right - x is
    exact in database units, so no tolerance is applied.
    """
    layout, top = read(gds)
    box = top.bbox()
    if box.empty() or box.width() == 0:
        raise ValueError(f"{gds} holds no shapes")
    dbu = layout.dbu
    mirror = db.Trans(db.Trans.M90, box.left + box.right, 0)
    excluded = db.Region()
    for region in regions:
        x1, y1, x2, y2 = (round(value / dbu) for value in region)
        if x1 >= x2 or y1 >= y2:
            raise ValueError("a region must be given as X1 Y1 X2 Y2 with X1 < X2 and Y1 < Y2")
        excluded.insert(db.Box(x1, y1, x2, y2))
    excluded = excluded + excluded.transformed(mirror)
    axis_band = db.Region()
    if band > 0:
        half = round(band / dbu)
        centre = box.left + box.right
        axis_band.insert(db.Box((centre - 2 * half) // 2, box.bottom, (centre + 2 * half) // 2, box.top))
    rows = []
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        drawn = db.Region()
        if index is not None:
            drawn = db.Region(top.begin_shapes_rec(index))
        drawn.merge()
        one_sided = drawn - drawn.transformed(mirror)
        in_band = one_sided & axis_band
        rest = one_sided - axis_band
        inside = rest & excluded
        outside = rest - excluded
        area = lambda shapes: shapes.area() * dbu * dbu
        rows.append((name, area(drawn), area(outside), area(inside), area(in_band)))
        if listing:
            pieces = sorted(outside.each(), key=lambda piece: -piece.area())[:listing]
            for piece in pieces:
                corners = piece.bbox().to_dtype(dbu)
                print(f"  {name}: {piece.area() * dbu * dbu:.3f} um2 in "
                      f"({corners.left:.3f}, {corners.bottom:.3f}) ({corners.right:.3f}, {corners.top:.3f})")
    return rows, (box.left + box.right) / 2 * dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--region", nargs=4, type=float, action="append", default=[],
                        metavar=("X1", "Y1", "X2", "Y2"),
                        help="region of one-sided devices in um; its mirror image is left out too")
    parser.add_argument("--axis-band", type=float, default=0.0, metavar="UM",
                        help="half width of the band about the axis where twins change sides")
    parser.add_argument("--list", type=int, default=0, metavar="N",
                        help="print the N largest one-sided pieces of each layer")
    parser.add_argument("--deck", help="KLayout LVS deck (default: the kit's under $PDK_ROOT)")
    args = parser.parse_args(argv)
    deck = args.deck or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), DECK)
    try:
        rows, axis = compare(args.gds, deck_layers(deck), args.region, args.axis_band, args.list)
    except (OSError, ValueError) as error:
        print(f"mirror check: {error}", file=sys.stderr)
        return 1
    print(f"axis at x = {axis:.3f} um, the centre of the cell's bounding box")
    print(f"{'layer':8} {'drawn':>10} {'one side':>10} {'region':>10} {'axis band':>10}   (um2)")
    for name, drawn, outside, inside, in_band in rows:
        print(f"{name:8} {drawn:10.3f} {outside:10.3f} {inside:10.3f} {in_band:10.3f}")
    failing = [row[0] for row in rows if row[2] > 0]
    if failing:
        print(f"FAIL: drawn on one side only outside the region on {', '.join(failing)}")
        return 1
    print("PASS: every shape outside the region and the axis band has its mirror image")
    return 0


if __name__ == "__main__":
    sys.exit(main())
