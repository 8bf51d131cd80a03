# Floorplan picture of a GDS cell

import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from wintab.views.lettering import Writer

# Drawn layers, bottom first: name, GDS layer and datatype, colour, KLayout dither pattern
DRAWN = [
    ("NWell", (31, 0), 0xdde6d5, 3),
    ("Activ", (1, 0), 0x9cc49a, 5),
    ("GatPoly", (5, 0), 0xd19a94, 9),
    ("Metal1", (8, 0), 0x96aed3, 5),
    ("Metal2", (10, 0), 0xb4a5d2, 9),
    ("Metal3", (30, 0), 0xcfb58f, 5),
    ("Metal4", (50, 0), 0x8fc2bf, 9),
    ("Metal5", (67, 0), 0xc3c08f, 5),
    ("MIM", (36, 0), 0xd9a6c3, 13),
    ("TopMetal1", (126, 0), 0xb0b0b0, 9),
]
BOUNDARY = (189, 4)

# GDS property keys that carry an instance name: 61 is the usual one, 98 the one older Magic wrote
NAME_PROPERTIES = (61, 98)

INK = 0x202020
OUTLINE = 0x303030
BOUNDARY_COLOUR = 0xa03030

# Text heights in output pixels
TITLE_PIXELS = 30
SCALE_PIXELS = 22
LEGEND_PIXELS = 18
LABEL_PIXELS = (10, 22)

# White margin around a label, in capital heights
PLATE = 0.25

OVERSAMPLING = 2


class PictureError(Exception):
    pass


@dataclass
class Placement:
    cell: str
    name: str
    box: db.DBox


def log(message):
    print(f"picture: {message}", file=sys.stderr, flush=True)


def load(path, name=None):
    if not os.path.isfile(path):
        raise PictureError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PictureError(f"cannot read {path} as GDS ({str(error).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise PictureError(f"{path} holds no cells")

    if name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise PictureError(f"{path} has {len(tops)} top cells ({', '.join(tops)}), name one with --cell")
        name = tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise PictureError(f"{path} has no cell named {name}")
    if cell.dbbox().empty():
        raise PictureError(f"cell {name} in {path} is empty")
    return layout, cell


def placements(cell):
    """Every first-level instance, with the members of an array one by one."""
    layout = cell.layout()
    found = []
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        name = next((str(instance.property(key)) for key in NAME_PROPERTIES
                     if instance.property(key) is not None), "")
        for trans in instance.dcell_inst.each_cplx_trans():
            found.append(Placement(child.name, name, child.dbbox().transformed(trans)))
    return found


def boundary(cell):
    """Outline polygons in um, their source and their area, from prBoundary or the bounding box."""
    layout = cell.layout()
    index = layout.find_layer(db.LayerInfo(*BOUNDARY))
    if index is not None and not cell.shapes(index).is_empty():
        region = db.Region(cell.shapes(index)).merged()
        outline = [polygon.to_dtype(layout.dbu) for polygon in region.each()]
        return outline, "prBoundary", region.area() * layout.dbu ** 2
    box = cell.dbbox()
    return [db.DPolygon(box)], "bounding box", box.area()


def area_table(cell, found):
    _, source, area = boundary(cell)
    groups = {}
    for placement in found:
        key = (placement.cell, 0.0 if placement.box.empty() else round(placement.box.area(), 6))
        groups[key] = groups.get(key, 0) + 1

    rows = ["| cell | count | area each (um2) | area (um2) |", "| --- | ---: | ---: | ---: |"]
    for (name, each), count in sorted(groups.items()):
        rows.append(f"| {name} | {count} | {number(each, 6)} | {number(each * count, 6)} |")
    rows.append(f"| {cell.name} ({source}) | 1 | {number(area, 6)} | {number(area, 6)} |")
    return "\n".join(rows)


def number(value, digits=3):
    return f"{value:.{digits}f}".rstrip("0").rstrip(".")


def scale_length(span):
    """A 1, 2 or 5 step of at most a fifth of the span."""
    target = span / 5
    decade = 10 ** math.floor(math.log10(target))
    return next(step * decade for step in (5, 2, 1) if step * decade <= target)


def wrappings(cell, name, most=3):
    """The label lines with the cell name whole or broken after underscores into up to most lines."""
    pieces = [piece + "_" for piece in cell.split("_")]
    pieces[-1] = pieces[-1][:-1]
    options = []
    for breaks in range(min(most, len(pieces))):
        for cuts in itertools.combinations(range(1, len(pieces)), breaks):
            bounds = (0,) + cuts + (len(pieces),)
            lines = ["".join(pieces[start:end]) for start, end in zip(bounds, bounds[1:])]
            if all(lines):
                options.append(lines + ([name] if name else []))
    return options


def fit(options, box, smallest, largest):
    """Lines, capital height and direction that fit a label in the box, else the smallest size."""
    best = None
    for lines in options:
        width, height = (value + 2 * PLATE + 0.2 for value in Writer.extent(lines))
        across = min(box.width() / width, box.height() / height)
        along = min(box.height() / width, box.width() / height)

        # Prefer text that reads across and is not broken, unless the other is much larger
        for size, vertical in ((across, False), (along, True)):
            fits = size >= smallest
            worth = min(size, largest) * (0.7 if vertical else 1.0) * 0.85 ** (len(lines) - 1)
            key = (fits, worth if fits else size)
            if best is None or key > best[0]:
                best = (key, lines, min(max(size, smallest), largest), vertical, fits)
    return best[1:]


def label_spots(box, block):
    """Centres for a label block inside the box, from the middle outwards along the longer side."""
    centre = box.center()
    if box.height() >= box.width():
        room = max(0.0, (box.height() - block.height()) / 2)
        step = db.DVector(0, room / 4)
    else:
        room = max(0.0, (box.width() - block.width()) / 2)
        step = db.DVector(room / 4, 0)
    spots = [centre]
    for count in range(1, 5):
        spots += [centre + step * count, centre - step * count]
    return spots


def overlap(block, taken):
    return sum((block & other).area() for other in taken if block.overlaps(other))


class Sheet:
    """The picture in um: the cell with a margin, a title band above and a key band below."""

    def __init__(self, layout, cell, found, width):
        self.layout = layout
        self.cell = cell
        self.found = found
        self.width = width
        self.writer = Writer(layout.dbu)
        self.outline, self.source, _ = boundary(cell)

        self.extent = db.DBox()
        for polygon in self.outline:
            self.extent += polygon.bbox()
        self.frame = cell.dbbox() + self.extent
        self.margin = 0.04 * max(self.frame.width(), self.frame.height())
        self.pixel = (self.frame.width() + 2 * self.margin) / width

        # Overlay layers, named so that they cannot meet a GDS layer
        self.layers = {name: layout.layer(db.LayerInfo(f"picture.{name}"))
                       for name in ("plate", "outline", "boundary", "ink")}
        self.shapes = {name: cell.shapes(index) for name, index in self.layers.items()}

        # Drawn layers that the cell uses
        self.drawn = []
        for name, pair, colour, pattern in DRAWN:
            layer = layout.find_layer(db.LayerInfo(*pair))
            if layer is not None and not cell.dbbox_per_layer(layer).empty():
                self.drawn.append((name, layer, colour, pattern))

    def draw(self):
        crowded = self.draw_instances()
        for polygon in self.outline:
            self.shapes["boundary"].insert(polygon)
        top = self.draw_title()
        bottom = self.draw_key()
        return crowded, db.DBox(self.frame.left - self.margin, bottom, self.frame.right + self.margin, top)

    def draw_instances(self):
        smallest, largest = (pixels * self.pixel for pixels in LABEL_PIXELS)
        taken = []
        crowded = 0

        # Label small instances first, so that a large one over them finds a free spot
        for placement in sorted(self.found, key=lambda placement: placement.box.area()):
            if placement.box.empty():
                continue
            self.shapes["outline"].insert(placement.box)
            options = wrappings(placement.cell, placement.name)
            lines, size, vertical, fits = fit(options, placement.box, smallest, largest)
            crowded += not fits

            width, height = (value * size for value in Writer.extent(lines))
            block = db.DBox(-width / 2, -height / 2, width / 2, height / 2)
            if vertical:
                block = block.transformed(db.DTrans.R90)
            spots = label_spots(placement.box, block)
            spot = min(spots, key=lambda spot: overlap(block.moved(spot - db.DPoint()), taken))

            # Keep a gap of about one letter to the next label, so that two labels do not read as one
            block = self.writer.write(self.shapes["ink"], lines, spot, size, vertical)
            taken.append(block.enlarged(0.8 * size, 0.8 * size))
            self.shapes["plate"].insert(block.enlarged(PLATE * size, PLATE * size))
        return crowded

    def draw_title(self):
        box = self.extent
        title = f"{self.cell.name}  {number(box.width())} x {number(box.height())} um ({self.source})"
        size = min(TITLE_PIXELS * self.pixel, (self.frame.width() + 0.5 * self.margin) / Writer.width(title))
        width = Writer.width(title) * size
        middle = self.frame.top + self.margin + 0.6 * size
        self.writer.write(self.shapes["ink"], [title], db.DPoint(self.frame.left + width / 2, middle), size)
        return middle + 1.6 * size

    def draw_key(self):
        """Draw the scale bar and the layer legend below the cell and return the lowest edge."""
        size = SCALE_PIXELS * self.pixel
        length = scale_length(self.frame.width())
        top = self.frame.bottom - self.margin - 0.6 * size
        bar = db.DBox(self.frame.left, top - 0.5 * size, self.frame.left + length, top)
        self.shapes["ink"].insert(bar)
        for x in (bar.left, bar.right):
            self.shapes["ink"].insert(db.DBox(x - self.pixel, bar.bottom - 0.4 * size,
                                              x + self.pixel, bar.top + 0.4 * size))
        label = f"{number(length)} um"
        width = Writer.width(label) * size
        self.writer.write(self.shapes["ink"], [label], db.DPoint(bar.right + size + width / 2, bar.center().y), size)

        # Write the legend in rows as wide as the cell
        size = LEGEND_PIXELS * self.pixel
        x, y = self.frame.left, bar.bottom - 1.2 * size - 0.8 * size
        for name, layer, _, _ in self.drawn:
            width = 2.0 * size + Writer.width(name) * size
            if x > self.frame.left and x + width > self.frame.right:
                x, y = self.frame.left, y - 2.0 * size
            self.cell.shapes(layer).insert(db.DBox(x, y - 0.6 * size, x + 1.4 * size, y + 0.6 * size))
            centre = db.DPoint(x + 2.0 * size + Writer.width(name) * size / 2, y)
            self.writer.write(self.shapes["ink"], [name], centre, size)
            x += width + 2.0 * size
        return y - 1.2 * size

    def render(self, png):
        import klayout.lay as lay

        crowded, target = self.draw()
        height = max(1, round(target.height() / self.pixel))

        # Set up a view without grid or layout texts
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")

        # The view takes over the layout and deletes it with itself, so the layout must not be used after this
        index = view.show_layout(self.layout, False)
        view.select_cell(self.cell.cell_index(), index)
        view.max_hier()
        view.clear_layers()

        # Add the layers bottom first, because later entries are drawn on top
        def add(layer, colour, pattern, frame, line=1):
            properties = lay.LayerProperties()
            properties.source_layer_index = layer
            properties.source_cellview = index
            properties.fill_color = colour
            properties.frame_color = frame
            properties.dither_pattern = pattern
            properties.width = line
            view.insert_layer(view.end_layers(), properties)

        for _, layer, colour, pattern in self.drawn:
            add(layer, colour, pattern, darker(colour))
        add(self.layers["outline"], OUTLINE, 1, OUTLINE, line=2)
        add(self.layers["boundary"], BOUNDARY_COLOUR, 1, BOUNDARY_COLOUR, line=3)
        add(self.layers["plate"], 0xffffff, 0, 0xffffff)
        add(self.layers["ink"], INK, 0, INK)

        pixels = view.get_pixels_with_options(self.width, height, 0, OVERSAMPLING, 0, target)
        pixels.write_png(png)
        return crowded, (self.width, height)


def darker(colour, factor=0.75):
    red, green, blue = (int(((colour >> shift) & 0xff) * factor) for shift in (16, 8, 0))
    return (red << 16) | (green << 8) | blue


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m wintab.views.picture",
        description="Draw the floorplan of a GDS cell as a PNG and print its instance areas")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels (default: 1600)")
    parser.add_argument("--require-instances", action="store_true",
                        help="fail if the cell places no instances")
    arguments = parser.parse_args(argv)
    if arguments.width < 200:
        parser.error("--width must be at least 200 pixels")

    try:
        log(f"reading {arguments.gds}")
        layout, cell = load(arguments.gds, arguments.cell)
        found = placements(cell)
        kinds = len({placement.cell for placement in found})
        log(f"cell {cell.name}: {len(found)} instances of {kinds} cell{'' if kinds == 1 else 's'}")
        if arguments.require_instances and not found:
            raise PictureError(f"cell {cell.name} places no instances")

        table = area_table(cell, found)
        crowded, size = Sheet(layout, cell, found, arguments.width).render(arguments.png)
        if crowded:
            log(f"{crowded} labels are drawn at the smallest size and stand out of their instances")
        log(f"wrote {arguments.png} ({size[0]} x {size[1]} pixels)")
    except PictureError as error:
        print(f"picture: error: {error}", file=sys.stderr)
        return 1

    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
