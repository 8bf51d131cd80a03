# Text as layout polygons

import klayout.db as db

# KLayout's own font has capitals only, so lower-case letters are drawn here in its style, as
# stroke centre lines on a 0.05 um grid. Strokes are 0.1 um wide, the x-height is 0.5 um, capitals
# and ascenders are 0.7 um and descenders reach 0.2 um below the baseline.
LOWER_CASE = {
    "a": [[(2, 9), (7, 9), (9, 7), (9, 1)], [(9, 5), (3, 5), (1, 3), (3, 1), (9, 1)]],
    "b": [[(1, 13), (1, 1), (7, 1), (9, 3), (9, 7), (7, 9), (1, 9)]],
    "c": [[(9, 9), (3, 9), (1, 7), (1, 3), (3, 1), (9, 1)]],
    "d": [[(9, 13), (9, 1), (3, 1), (1, 3), (1, 7), (3, 9), (9, 9)]],
    "e": [[(9, 1), (3, 1), (1, 3), (1, 7), (3, 9), (7, 9), (9, 7), (9, 5), (1, 5)]],
    "f": [[(9, 13), (6, 13), (4, 11), (4, 1)], [(1, 9), (8, 9)]],
    "g": [[(9, 1), (3, 1), (1, 3), (1, 7), (3, 9), (9, 9), (9, -1), (7, -3), (1, -3)]],
    "h": [[(1, 13), (1, 1)], [(1, 9), (7, 9), (9, 7), (9, 1)]],
    "i": [[(2, 9), (5, 9), (5, 1)], [(2, 1), (8, 1)], [(5, 12), (5, 13)]],
    "j": [[(3, 9), (7, 9), (7, -1), (5, -3), (1, -3)], [(7, 12), (7, 13)]],
    "k": [[(1, 13), (1, 1)], [(1, 5), (5, 5), (9, 9)], [(5, 5), (9, 1)]],
    "l": [[(2, 13), (5, 13), (5, 3), (7, 1), (9, 1)]],
    "m": [[(1, 1), (1, 9), (4, 9), (5, 8), (5, 1)], [(5, 8), (6, 9), (8, 9), (9, 8), (9, 1)]],
    "n": [[(1, 1), (1, 9), (7, 9), (9, 7), (9, 1)]],
    "o": [[(5, 1), (3, 1), (1, 3), (1, 7), (3, 9), (7, 9), (9, 7), (9, 3), (7, 1), (5, 1)]],
    "p": [[(1, -3), (1, 9), (7, 9), (9, 7), (9, 3), (7, 1), (1, 1)]],
    "q": [[(9, -3), (9, 9), (3, 9), (1, 7), (1, 3), (3, 1), (9, 1)]],
    "r": [[(1, 1), (1, 9)], [(1, 6), (4, 9), (9, 9)]],
    "s": [[(9, 9), (3, 9), (1, 7), (3, 5), (7, 5), (9, 3), (7, 1), (1, 1)]],
    "t": [[(4, 13), (4, 3), (6, 1), (9, 1)], [(1, 9), (8, 9)]],
    "u": [[(1, 9), (1, 3), (3, 1), (9, 1)], [(9, 9), (9, 1)]],
    "v": [[(1, 9), (5, 1), (9, 9)]],
    "w": [[(1, 9), (3, 1), (5, 6), (7, 1), (9, 9)]],
    "x": [[(1, 9), (9, 1)], [(1, 1), (9, 9)]],
    "y": [[(1, 9), (1, 3), (3, 1), (9, 1)], [(9, 9), (9, -1), (7, -3), (1, -3)]],
    "z": [[(1, 9), (9, 9), (1, 1), (9, 1)]],
}
GRID = 0.05

# Font metrics in um at unit size
CAPITAL = 0.7
DESCENDER = 0.2
ADVANCE = 0.6
GLYPH = 0.5
LINE_PITCH = 1.2


class Writer:
    """Writes text as polygons, so that it scales and turns with the drawing."""

    def __init__(self, dbu):
        self.dbu = dbu
        self.generator = db.TextGenerator.default_generator()
        self.lines = {}

    def glyph(self, character):
        if character in LOWER_CASE:
            region = db.Region()
            for stroke in LOWER_CASE[character]:
                points = [db.DPoint(x * GRID, y * GRID) for x, y in stroke]
                path = db.DPath(points, 2 * GRID, GRID, GRID)
                region.insert(path.polygon().to_itype(self.dbu))
            return region.merged()
        scale = self.generator.dbu() / self.dbu
        return self.generator.glyph(ord(character)).transformed(db.ICplxTrans(scale))

    def line(self, text):
        """One line at unit size with its baseline on the x axis."""
        if text not in self.lines:
            region = db.Region()
            step = round(ADVANCE / self.dbu)
            for position, character in enumerate(text):
                if character != " ":
                    region += self.glyph(character).moved(position * step, 0)
            self.lines[text] = region
        return self.lines[text]

    @staticmethod
    def width(text):
        return (len(text) * ADVANCE - (ADVANCE - GLYPH)) / CAPITAL

    @staticmethod
    def extent(lines):
        """Width and height of a block of lines with capitals 1 um high."""
        width = max(Writer.width(line) for line in lines)
        height = (CAPITAL + DESCENDER + LINE_PITCH * (len(lines) - 1)) / CAPITAL
        return width, height

    def write(self, shapes, lines, centre, size, vertical=False):
        """Write lines centred on a point with capitals size um high, and return their box."""
        scale = size / CAPITAL
        width, height = (value * size for value in self.extent(lines))
        turn = db.DCplxTrans(1.0, 90.0 if vertical else 0.0, False, centre.x, centre.y)

        for row, line in enumerate(lines):
            left = -self.width(line) * size / 2
            baseline = height / 2 - size - row * LINE_PITCH * scale
            local = db.DCplxTrans(scale, 0.0, False, left, baseline)
            shapes.insert(self.line(line).transformed((turn * local).to_itrans(self.dbu)))
        return db.DBox(-width / 2, -height / 2, width / 2, height / 2).transformed(turn)
