# MIM unit capacitor array

import dataclasses
import math
import os
import re

import klayout.db as db

from wintab import layout, tech, units
from wintab.mimcap import place_mim

# Geometry in nm
GRID = 5
UNIT_GAP = 1700
ROW_GAP = 400
DUMMY_SIDE = 2380
TRACK_WIDTH = 200
TRACK_PITCH = 600
TRACK_OFFSET = 600
PAD_REACH = 200
TRUNK_WIDTH = 200
TRUNK_PITCH = 1000
TRUNK_CLEARANCE = 600
RING_WIDTH = 360
RING_MARGIN = 300
VIA = 190
LEAD_VIAS = 1

UNIT_CAPACITANCE = units.Quantity("F", 2.5e-15, 8.4e-12)


class CmimArrayError(ValueError):
    pass


# Kit model coefficients

def kit_coefficients(models=None):
    """Area (F/um2) and perimeter (F/um) terms of cap_cmim at the typical corner."""
    models = models or os.path.join(tech.pdk_root(), "libs.tech", "ngspice", "models")
    corner_path = os.path.join(models, "cornerCAP.lib")
    model_path = os.path.join(models, "capacitors_mod.lib")
    for path in (corner_path, model_path):
        if not os.path.isfile(path):
            raise CmimArrayError(f"kit model file {path} not found")

    with open(corner_path) as handle:
        corner = handle.read()
    section = re.search(r"^\.LIB\s+cap_typ\s*$(.*?)^\.ENDL\s+cap_typ\s*$", corner, re.M | re.S | re.I)
    if not section:
        raise CmimArrayError(f"{corner_path} has no cap_typ section")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*([-+0-9.eE]+)\s*$", section.group(1), re.M | re.I)
    if not area:
        raise CmimArrayError(f"{corner_path} sets no cap_carea in cap_typ")

    with open(model_path) as handle:
        model = handle.read()
    core = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model, re.M | re.I)
    if not core:
        raise CmimArrayError(f"{model_path} has no cmim_core model")
    perimeter = re.search(r"\bCJSW\s*=\s*([-+0-9.eE]+)", core.group(1), re.I)
    if not perimeter:
        raise CmimArrayError(f"{model_path} gives cmim_core no CJSW")

    try:
        values = float(area.group(1)), float(perimeter.group(1))
    except ValueError as error:
        raise CmimArrayError(f"cannot read the cap_cmim coefficients: {error}") from error
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise CmimArrayError(f"cap_cmim coefficients {values} are not positive")
    return values


def model_capacitance(w, l, coefficients):
    """cap_cmim capacitance in F for w and l in um."""
    area, perimeter = coefficients
    return area * w * l + perimeter * 2 * (w + l)


def unit_size(capacitance, coefficients):
    """The near-square w and l on the grid whose model capacitance is nearest the target."""
    area, perimeter = coefficients
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    centre = round(side * 1000 / GRID)
    best = None
    for w_step in range(centre - 4, centre + 5):
        for l_step in (w_step - 1, w_step, w_step + 1):
            w, l = w_step * GRID / 1000, l_step * GRID / 1000
            error = abs(model_capacitance(w, l, coefficients) - capacitance)
            if best is None or error < best[0] - 1e-24:
                best = (error, round(w, 3), round(l, 3))
    return best[1], best[2]


# Placement

def placement(rows, columns, counts, mirrored=None):
    """Group index of each cell, row by row, with both group centroids on the array centre.

    Cells are assigned in pairs that mirror through the centre. A group of odd count
    takes the centre cell. When both groups are odd, the centre is left as a dummy (None)
    and each group takes one triple of cells whose offsets sum to zero. The optional
    mirrored list flags the columns whose units are drawn mirrored, which moves their MIM
    within the pitch, and pairs are then swapped between the groups until that shift is
    shared out as evenly as the counts allow.
    """
    if len(counts) != 2 or any(count < 1 for count in counts):
        raise CmimArrayError(f"an array holds two groups of one unit or more, got {counts}")
    spare = rows * columns - sum(counts)
    centre = rows % 2 == 1 and columns % 2 == 1
    odd = [group for group in (0, 1) if counts[group] % 2]
    if spare != (1 if centre and len(odd) != 1 else 0) or (len(odd) == 2 and not centre):
        raise CmimArrayError(
            f"{rows} x {columns} cells do not fit groups of {counts[0]} and {counts[1]} "
            "(the cells must equal the units, plus the centre when no group is odd, "
            "and two odd groups need an odd number of rows and of columns)")
    grid = [[None] * columns for _ in range(rows)]
    needed = list(counts)
    middle_row, middle_column = (rows - 1) // 2, (columns - 1) // 2

    # Centre cell
    if centre and len(odd) == 1:
        grid[middle_row][middle_column] = odd[0]
        needed[odd[0]] -= 1

    # Zero-sum triples when both groups are odd
    if len(odd) == 2:
        if rows < 3 or columns < 5:
            raise CmimArrayError(f"two odd groups need at least 3 x 5 cells, got {rows} x {columns}")
        for row_offset, column_offset in ((0, 2), (1, -1), (-1, -1)):
            grid[middle_row + row_offset][middle_column + column_offset] = 0
            grid[middle_row - row_offset][middle_column - column_offset] = 1
        needed = [count - 3 for count in needed]

    # Mirrored pairs, spread in proportion to the group counts
    pairs = [(row, column) for row in range(rows) for column in range(columns)
             if (row, column) < (rows - 1 - row, columns - 1 - column)
             and grid[row][column] is None]
    total = [count // 2 for count in needed]
    given = [0, 0]
    for row, column in pairs:
        if given == total:
            break
        left = [(total[group] - given[group]) / total[group] if total[group] else -1 for group in (0, 1)]
        if left[0] == left[1]:
            group = (row + column) % 2
        else:
            group = 0 if left[0] > left[1] else 1
        grid[row][column] = group
        grid[rows - 1 - row][columns - 1 - column] = group
        given[group] += 1

    # Share out the shift of mirrored columns
    if mirrored is not None:
        if len(mirrored) != columns:
            raise CmimArrayError(f"mirrored flags {len(mirrored)} columns of {columns}")
        swapped = True
        while swapped:
            swapped = False
            current = _shift(grid, mirrored, counts)
            for first in [cell for cell in pairs if grid[cell[0]][cell[1]] == 0]:
                for second in [cell for cell in pairs if grid[cell[0]][cell[1]] == 1]:
                    if mirrored[first[1]] == mirrored[second[1]]:
                        continue
                    _swap(grid, first, second)
                    if _shift(grid, mirrored, counts) < current - 1e-12:
                        swapped = True
                        break
                    _swap(grid, first, second)
                if swapped:
                    break

    # Swap pairs of like columns between the groups while fewer unlike neighbours remain. Every
    # pair mirrors through the centre and keeps its mirrored shift, so neither centroid moves.
    like = (lambda first, second: mirrored[first[1]] == mirrored[second[1]]) if mirrored else (lambda *_: True)
    swapped = True
    while swapped:
        swapped = False
        current = _boundary(grid)
        for first in [cell for cell in pairs if grid[cell[0]][cell[1]] == 0]:
            for second in [cell for cell in pairs if grid[cell[0]][cell[1]] == 1]:
                if not like(first, second):
                    continue
                _swap(grid, first, second)
                if _boundary(grid) < current:
                    swapped = True
                    break
                _swap(grid, first, second)
            if swapped:
                break

    # Check the result
    placed = [sum(line.count(group) for line in grid) for group in (0, 1)]
    if placed != list(counts) or centroid(grid, 0) != centroid(grid, 1):
        raise CmimArrayError(f"placement of {counts} on {rows} x {columns} cells failed")
    return grid


def _shift(grid, mirrored, counts):
    sums = [0, 0]
    for line in grid:
        for column, value in enumerate(line):
            if value is not None:
                sums[value] += 1 if mirrored[column] else -1
    return abs(sums[0] / counts[0] - sums[1] / counts[1])


def _boundary(grid):
    """Neighbours of unlike groups, a row above another counted as 3 and side by side as 2."""
    total = 0
    for row, line in enumerate(grid):
        for column, value in enumerate(line):
            if value is None:
                continue
            if column + 1 < len(line) and line[column + 1] not in (None, value):
                total += 2
            if row + 1 < len(grid) and grid[row + 1][column] not in (None, value):
                total += 3
    return total


def _swap(grid, first, second):
    rows, columns = len(grid), len(grid[0])
    for row, column in (first, second):
        twin = (rows - 1 - row, columns - 1 - column)
        value = 1 - grid[row][column]
        grid[row][column] = value
        grid[twin[0]][twin[1]] = value


def centroid(grid, group):
    cells = [(row, column) for row, line in enumerate(grid)
             for column, value in enumerate(line) if value == group]
    if not cells:
        raise CmimArrayError(f"group {group} has no cells")
    return (sum(cell[0] for cell in cells) / len(cells), sum(cell[1] for cell in cells) / len(cells))


# The array

@dataclasses.dataclass
class CmimArray(units.Checked):
    name: str = "cmim_array"
    unit: float = units.field(UNIT_CAPACITANCE, 93.4e-15)
    group_a: int = units.field(units.COUNT, 22)
    group_b: int = units.field(units.COUNT, 13)
    rows: int = units.field(units.COUNT, 5)
    columns: int = units.field(units.COUNT, 7)
    dummies: bool = True
    suffixes: tuple = ("a", "b")

    def __post_init__(self):
        super().__post_init__()
        if not isinstance(self.dummies, bool):
            raise units.QuantityError(f"dummies: {self.dummies!r} is not true or false")
        if (len(self.suffixes) != 2 or len(set(self.suffixes)) != 2
                or not all(isinstance(item, str) and re.fullmatch(r"[a-z0-9]+", item)
                           for item in self.suffixes)):
            raise units.QuantityError(f"suffixes: {self.suffixes!r} are not two distinct lower-case names")
        # Every other column of the drawn array is mirrored, counted from the ring when there is one
        first = 1 if self.dummies else 0
        mirrored = [(column + first) % 2 == 1 for column in range(self.columns)]
        self.grid = placement(self.rows, self.columns, (self.group_a, self.group_b), mirrored)
        self.w, self.l = unit_size(self.unit, kit_coefficients())

    @property
    def ports(self):
        return [f"{plate}_{suffix}" for suffix in self.suffixes for plate in ("top", "bottom")] + ["vss"]

    def full_grid(self):
        """The placement inside its ring of dummies, top row first."""
        if not self.dummies:
            return [list(line) for line in self.grid]
        border = [None] * (self.columns + 2)
        return [list(border)] + [[None] + list(line) + [None] for line in self.grid] + [list(border)]

    def sizes(self):
        """MIM width of each drawn column and length of each drawn row in um.

        The ring's dummies are narrow strips, because they only need to give the outer units
        the same neighbours as the inner ones.
        """
        widths, lengths = [self.w] * self.columns, [self.l] * self.rows
        if self.dummies:
            side = DUMMY_SIDE / 1000
            widths, lengths = [side] + widths + [side], [side] + lengths + [side]
        return widths, lengths

    def plates(self, value):
        if value is None:
            return "vss", "vss"
        suffix = self.suffixes[value]
        return f"top_{suffix}", f"bottom_{suffix}"

    def spice(self):
        lines = [f"* {self.name}: cap_cmim unit array, written by wintab.primitives.cmim_array",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        numbers = {}
        widths, lengths = self.sizes()
        for row, line in enumerate(self.full_grid()):
            for column, value in enumerate(line):
                label = "D" if value is None else self.suffixes[value].upper()
                numbers[label] = numbers.get(label, 0) + 1
                top, bottom = self.plates(value)
                lines.append(f"XC{label}_{numbers[label]} {top} {bottom} cap_cmim "
                             f"w={widths[column]:g}u l={lengths[row]:g}u")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self):
        drawing = layout.Drawing(self.name)
        grid = self.full_grid()
        widths, lengths = self.sizes()
        row_count, column_count = len(grid), len(grid[0])

        # Tracks under every unit row, with vss between the two top plates and beside each
        tops = [f"top_{suffix}" for suffix in self.suffixes]
        bottoms = [f"bottom_{suffix}" for suffix in self.suffixes]
        unit_tracks = ["vss", tops[0], "vss", tops[1], "vss", bottoms[0], bottoms[1]]

        # Find where the unit's island lies, on a scratch layout
        scratch = db.Layout()
        scratch.dbu = 0.001
        probe = place_mim(scratch, scratch.create_cell("probe"), 0, 0, self.w, self.l,
                          full_pads=False, lead_vias=LEAD_VIAS)
        footprint, island = _nm_box(probe.footprint), _nm_box(probe.island)
        period = footprint.height() + ROW_GAP
        pitch = max(TRACK_PITCH, period // len(unit_tracks) // GRID * GRID)
        island_y = (island.center().y - footprint.bottom) // GRID * GRID

        # Lay the tracks so the lowest lead-out sits on the first top track, and raise the other
        # group's lead-out and the dummies' onto their own tracks, so that no top pad runs along
        # a bottom plate to reach its track. On a short unit the pads run on to the tracks.
        first = unit_tracks.index(tops[0])
        span = (len(unit_tracks) - 1) * pitch
        margin = VIA // 2 + GRID
        start = min(max(island_y - first * pitch, margin), footprint.height() - margin - span)
        if len(unit_tracks) * pitch > period or start < margin:
            raise CmimArrayError(f"{self.name}: a unit {self.l} um long leaves no room under it for "
                                 f"{len(unit_tracks)} tracks")
        comb = [start + index * pitch for index in range(len(unit_tracks))]
        room = round(probe.lead_room * 1000) // GRID * GRID
        targets = {None: unit_tracks.index("vss", first), 0: first, 1: unit_tracks.index(tops[1])}
        leads = {key: min(max(comb[index] - island_y, 0), room) for key, index in targets.items()}

        # Draw each size of unit and each lead height once as a subcell
        cells = {}

        def unit_cell(width, length, lead=0):
            if (width, length, lead) not in cells:
                if (width, length) != (self.w, self.l):
                    name = f"{self.name}_dummy_{len(cells)}"
                elif lead == leads[0] or lead == leads[1]:
                    name = f"{self.name}_unit_{self.suffixes[0 if lead == leads[0] else 1]}"
                else:
                    name = f"{self.name}_unit_vss"
                cell = drawing.layout.create_cell(name)
                # Ring rows keep two TopVia1, so their strip fills the narrow top plate (TM1.b notch)
                vias = LEAD_VIAS if length == self.l else 2
                pins = place_mim(drawing.layout, cell, 0, 0, width, length, full_pads=False,
                                 lead_vias=vias, lead_height=lead / 1000)
                cells[width, length, lead] = (cell, {key: _nm_box(getattr(pins, key))
                                                     for key in ("top", "bottom", "footprint")})
            return cells[width, length, lead]

        def lead_of(value, length):
            return leads[value] if length == self.l else 0

        # Column and row edges, from the cells of the first row and column
        column_widths = [unit_cell(width, lengths[0], lead_of(value, lengths[0]))[1]["footprint"].width()
                         for width, value in zip(widths, grid[0])]
        row_heights = [unit_cell(widths[0], length, lead_of(line[0], length))[1]["footprint"].height()
                       for length, line in zip(lengths, grid)]
        ring_left = RING_MARGIN
        stack_x = ring_left + RING_WIDTH // 2
        left_trunks = {bottoms[0]: ring_left + RING_WIDTH + TRUNK_CLEARANCE + TRUNK_WIDTH // 2}
        left_trunks[tops[0]] = left_trunks[bottoms[0]] + TRUNK_PITCH
        array_left = left_trunks[tops[0]] + TRUNK_WIDTH // 2 + TRUNK_CLEARANCE
        lefts = [array_left + sum(column_widths[:index]) + index * UNIT_GAP for index in range(column_count)]
        array_right = lefts[-1] + column_widths[-1]
        right_trunks = {tops[1]: array_right + TRUNK_CLEARANCE + TRUNK_WIDTH // 2}
        right_trunks[bottoms[1]] = right_trunks[tops[1]] + TRUNK_PITCH
        ring_right = right_trunks[bottoms[1]] + TRUNK_WIDTH // 2 + TRUNK_CLEARANCE + RING_WIDTH
        array_bottom = RING_MARGIN + RING_WIDTH + TRUNK_CLEARANCE
        bottoms_y = [array_bottom + sum(row_heights[index + 1:]) + (row_count - 1 - index) * ROW_GAP
                     for index in range(row_count)]
        array_top = bottoms_y[0] + row_heights[0]
        ring_top = array_top + TRUNK_CLEARANCE + RING_WIDTH
        trunk_x = {**left_trunks, **right_trunks}

        # Units, every other column mirrored, so that neighbours face top pad to top pad and
        # bottom pad to bottom pad and no unit couples its own plates through its neighbour
        self.units = []
        track_ys = []
        reach = {}
        for row_index, line in enumerate(grid):
            bottom = bottoms_y[row_index]
            if lengths[row_index] == self.l:
                ys = [(net, bottom + offset) for net, offset in zip(unit_tracks, comb)]
            else:
                ys = [("vss", bottom + TRACK_OFFSET)]
            track_ys.append(ys)
            own = dict(reversed(ys))
            for column_index, value in enumerate(line):
                cell, boxes = unit_cell(widths[column_index], lengths[row_index],
                                        lead_of(value, lengths[row_index]))
                footprint = boxes["footprint"]
                left = lefts[column_index]
                if column_index % 2:
                    move = db.Trans(2, True, left + footprint.right, bottom - footprint.bottom)
                else:
                    move = db.Trans(0, False, left - footprint.left, bottom - footprint.bottom)
                drawing.cell.insert(db.CellInstArray(cell.cell_index(), move))
                width_nm, length_nm = round(widths[column_index] * 1000), round(lengths[row_index] * 1000)
                mim = db.Box(0, 0, width_nm, length_nm).transformed(move)
                if value is not None:
                    self.units.append((value, mim.center().x / 1000, mim.center().y / 1000))
                top_net, bottom_net = self.plates(value)

                # Run the top pad from its island to its own track, and drop both pads there
                island = boxes["top"].transformed(move)
                pad = boxes["bottom"].transformed(move)
                y = min((abs(track - island.center().y), track) for net, track in ys if net == top_net)[1]
                _box(drawing, "Metal4", island.left, min(island.bottom, y - PAD_REACH),
                     island.right, max(island.top, y + PAD_REACH))
                for box, net, track in ((island, top_net, y), (pad, bottom_net, own[bottom_net])):
                    centre = (box.left + box.right) // 2 // GRID * GRID
                    _via(drawing, 3, centre, track)
                    reach.setdefault((row_index, net), []).append(centre)

        # Tracks, group a to the trunks at the left and group b to those at the right
        for row_index, ys in enumerate(track_ys):
            for net, y in ys:
                if net == "vss":
                    start, stop = stack_x, ring_right - RING_WIDTH // 2
                elif (row_index, net) not in reach:
                    continue
                elif net in left_trunks:
                    start, stop = trunk_x[net], max(reach[row_index, net])
                else:
                    start, stop = min(reach[row_index, net]), trunk_x[net]
                _box(drawing, "Metal3", start - 300, y - TRACK_WIDTH // 2, stop + 300, y + TRACK_WIDTH // 2)
                if net == "vss":
                    for x in (start, stop):
                        _box(drawing, "Metal2", x - 190, y - 190, x + 190, y + 190)
                        _via(drawing, 1, x, y)
                        _via(drawing, 2, x, y)
                else:
                    _via(drawing, 3, trunk_x[net], y)

        # Trunks and their pins at the top end
        self.pins = {}
        for net, x in trunk_x.items():
            used = [y for row_index, ys in enumerate(track_ys) for name, y in ys
                    if name == net and (row_index, net) in reach]
            if not used:
                raise CmimArrayError(f"{self.name}: no unit reaches {net}")
            lowest, highest = min(used) - 400, max(used) + 400
            _box(drawing, "Metal4", x - TRUNK_WIDTH // 2, lowest, x + TRUNK_WIDTH // 2, highest)
            pin = (x - TRUNK_WIDTH // 2, highest - 600, x + TRUNK_WIDTH // 2, highest)
            drawing.label("Metal4", net, *(value / 1000 for value in pin))
            self.pins[net] = ("Metal4", tuple(value / 1000 for value in pin))

        # Substrate ring, with vss labelled on the top track beside it
        layout.ring(drawing, ring_left / 1000, RING_MARGIN / 1000, ring_right / 1000, ring_top / 1000, "ptap")
        vss_y = next(y for net, y in track_ys[0] if net == "vss")
        pin = (stack_x + 300, vss_y - TRACK_WIDTH // 2, stack_x + 900, vss_y + TRACK_WIDTH // 2)
        drawing.label("Metal3", "vss", *(value / 1000 for value in pin))
        self.pins["vss"] = ("Metal3", tuple(value / 1000 for value in pin))
        drawing.box("prBoundary", 0, 0, (ring_right + RING_MARGIN) / 1000, (ring_top + RING_MARGIN) / 1000)
        inner = 1 if self.dummies else 0
        self.placed = {"pitch_x": (lefts[inner + 1] - lefts[inner]) / 1000,
                       "pitch_y": (bottoms_y[inner] - bottoms_y[inner + 1]) / 1000}
        return drawing


def _nm_box(box):
    return db.Box(box.to_itype(0.001))


def _box(drawing, layer, x1, y1, x2, y2):
    drawing.box(layer, x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000)


def _via(drawing, number, x, y):
    half = VIA // 2
    _box(drawing, f"Via{number}", x - half, y - half, x + half, y + half)
