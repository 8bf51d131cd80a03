# MIM capacitor with Metal4 pads

import dataclasses
import math

import klayout.db as db

from wintab import tech

DBU = 0.001
TECHNOLOGY = "sg13g2"

LAYERS = {
    "Metal4": tech.LAYERS["Metal4"],
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "MIM": (36, 0),
}

# Rules in nm
GRID = 5
MIM_MIN_WIDTH = 1140
MIM_MIN_AREA = 1.3
MIM_MAX_AREA = 5625.0
V4_SIZE = 190
V4_SPACE = 220
V4_ENCLOSURE = 50
TV1_SIZE = 420
TV1_SPACE = 420
TV1_M5_ENCLOSURE = 100
TV1_TM1_ENCLOSURE = 420
TM1_MIN_WIDTH = 1640
M5_ISLAND_GAP = 300

# TopVia1 stacked along the TopMetal1 strip, two Via4 across the island
ISLAND_WIDTH = max(TV1_SIZE + 2 * TV1_M5_ENCLOSURE, 2 * V4_SIZE + V4_SPACE + 2 * V4_ENCLOSURE)


class MimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class MimPins:
    top: db.DBox
    bottom: db.DBox
    footprint: db.DBox
    island: db.DBox
    lead_room: float = 0.0


def _to_nm(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MimError(f"{name}: {value!r} is not a number of um")
    if not math.isfinite(value):
        raise MimError(f"{name}: {value} is not finite")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise MimError(f"{name}: {value} um is off the {GRID / 1000} um grid")
    return nm


def _vias(box, size, space, margin):
    """Square vias of one size centred in box, at least margin inside its edges."""
    def positions(low, high):
        room = high - low - 2 * margin
        count = (room + space) // (size + space)
        if count < 1:
            raise MimError(f"no room for a {size / 1000} um via in {room / 1000} um")
        span = count * size + (count - 1) * space
        start = low + margin + (room - span) // 2 // GRID * GRID
        return [start + index * (size + space) for index in range(count)]

    return [db.Box(left, bottom, left + size, bottom + size)
            for left in positions(box.left, box.right)
            for bottom in positions(box.bottom, box.top)]


def _pcell_box(pcell, layer):
    box = pcell.bbox_per_layer(layer)
    if box.empty():
        raise MimError("the kit's cmim PCell drew no shape on a plate layer")
    return box


def place_mim(layout, cell, x, y, w, l, full_pads=True, lead_vias=2, lead_height=0.0):
    """Place a cap_cmim with its MIM lower-left at (x, y) and bring both plates to Metal4.

    With full_pads false the top plate's Metal4 pad covers only its Metal5 island, and the
    caller runs it on to its own wire. lead_vias is the number of TopVia1 on the island, and
    lead_height raises the lead-out strip by that many um above the top plate's lower edge.
    """
    if layout.dbu != DBU:
        raise MimError(f"layout dbu is {layout.dbu}, expected {DBU}")
    if layout.technology_name not in ("", TECHNOLOGY):
        raise MimError(f"layout technology is {layout.technology_name!r}, expected {TECHNOLOGY!r}")
    origin_x, origin_y = _to_nm("x", x), _to_nm("y", y)
    width, length = _to_nm("w", w), _to_nm("l", l)
    raise_by = _to_nm("lead_height", lead_height)
    if isinstance(lead_vias, bool) or lead_vias not in (1, 2):
        raise MimError(f"lead_vias: {lead_vias!r} is not 1 or 2")
    for name, value in (("w", width), ("l", length)):
        if value < MIM_MIN_WIDTH:
            raise MimError(f"{name}: {value / 1000} um is under MIM.a ({MIM_MIN_WIDTH / 1000} um)")
    area = width * length / 1e6
    if not MIM_MIN_AREA <= area <= MIM_MAX_AREA:
        raise MimError(f"MIM area {area:.4f} um2 is outside {MIM_MIN_AREA} to {MIM_MAX_AREA} um2 (MIM.f, MIM.g)")
    layout.technology_name = TECHNOLOGY
    layers = {name: layout.layer(*number) for name, number in LAYERS.items()}

    # Draw the device
    tech.load_pcells()
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u"})
    if pcell is None:
        raise MimError("the kit's cmim PCell could not be created")
    mim = _pcell_box(pcell, layers["MIM"])
    if mim != db.Box(0, 0, width, length):
        raise MimError(f"the kit's cmim PCell drew MIM {mim}, expected 0,0 to {width},{length} nm")
    plate = _pcell_box(pcell, layers["Metal5"])
    top_plate = _pcell_box(pcell, layers["TopMetal1"])

    # Widen the top plate of a narrow MIM, where the PCell draws it 1.26 um wide (TM1.a)
    grow_x = max(0, TM1_MIN_WIDTH - top_plate.width() + 2 * GRID - 1) // (2 * GRID) * GRID
    grow_y = max(0, TM1_MIN_WIDTH - top_plate.height() + 2 * GRID - 1) // (2 * GRID) * GRID
    top_plate = top_plate.enlarged(grow_x, grow_y)

    # Lead the top plate out to a Metal5 island on the right, the vias centred on the strip
    stack = lead_vias * TV1_SIZE + (lead_vias - 1) * TV1_SPACE
    strip_width = max(TM1_MIN_WIDTH, stack + 2 * TV1_TM1_ENCLOSURE)
    strip_bottom = top_plate.bottom + raise_by
    if raise_by and strip_bottom + strip_width > top_plate.top:
        raise MimError(f"lead_height: {lead_height} um puts the lead-out strip above the top plate")
    island_left = plate.right + M5_ISLAND_GAP
    via_left = island_left + (ISLAND_WIDTH - TV1_SIZE) // 2 // GRID * GRID
    via_bottom = strip_bottom + (strip_width - stack) // 2 // GRID * GRID
    strip = db.Box(top_plate.left, strip_bottom, via_left + TV1_SIZE + TV1_TM1_ENCLOSURE, strip_bottom + strip_width)
    island = db.Box(island_left, via_bottom - TV1_M5_ENCLOSURE,
                    island_left + ISLAND_WIDTH, via_bottom + stack + TV1_M5_ENCLOSURE)
    top_vias = [db.Box(via_left, via_bottom + index * (TV1_SIZE + TV1_SPACE),
                       via_left + TV1_SIZE, via_bottom + index * (TV1_SIZE + TV1_SPACE) + TV1_SIZE)
                for index in range(lead_vias)]

    # Run both Metal4 pads over the whole height, so a vertical wire lands from either side
    footprint = pcell.bbox() + top_plate + strip + island
    if full_pads:
        top_pad = db.Box(island.left, footprint.bottom, island.right, footprint.top)
    else:
        top_pad = island
    bottom_pad = db.Box(plate.left, footprint.bottom, mim.left, footprint.top)

    # Keep Via4 out from under the MIM, because Magic's DRC still flags it there (MIM.i)
    ring = db.Box(plate.left, plate.bottom, mim.left, plate.top)
    bottom_vias = _vias(ring, V4_SIZE, V4_SPACE, V4_ENCLOSURE)
    island_vias = _vias(island, V4_SIZE, V4_SPACE, V4_ENCLOSURE)

    # Insert everything at the origin given
    move = db.Trans(db.Vector(origin_x, origin_y))
    cell.insert(db.CellInstArray(pcell.cell_index(), move))
    drawn = [("TopMetal1", strip), ("Metal5", island), ("Metal4", top_pad), ("Metal4", bottom_pad)]
    if grow_x or grow_y:
        drawn.append(("TopMetal1", top_plate))
    drawn += [("TopVia1", box) for box in top_vias]
    drawn += [("Via4", box) for box in bottom_vias + island_vias]
    for name, box in drawn:
        cell.shapes(layers[name]).insert(box.transformed(move))

    def to_um(box):
        return box.transformed(move).to_dtype(DBU)

    return MimPins(top=to_um(top_pad), bottom=to_um(bottom_pad), footprint=to_um(footprint),
                   island=to_um(island), lead_room=max(0, top_plate.top - strip.top) * DBU)
