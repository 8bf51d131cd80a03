# Rows of parts with channels, wells and rings

from wintab import layout, tech
from wintab.devices import Mim

LEFT = 3.4
RING_LEFT = 0.6
SEGMENT_GAP = 2.6

# Row spacing around the well rings, in um from the ring's outer edge
SPACING = {"foot": 1.2, "head": 0.6, "well_gap": 2.6, "none_gap": 2.6, "none_foot": 0.6, "after_none": 0.0,
           "row": 0.0}

# NW.b1 is 1.8 um between wells and NW.d 0.31 um to an NMOS, both with the ring's 0.24 um of NWell.
# A strap ends 0.44 um above its NMOS, so a ring after one stands 0.4 um clear of the strap, and
# rows of one well stand 0.1 um apart to keep their PCells' pSD 0.31 um apart (pSD.b).
COMPACT = {"foot": 0.7, "head": 0.6, "well_gap": 2.3, "none_gap": 0.0, "none_foot": 0.6, "after_none": 0.4,
           "row": 0.1}


def draw_rows(name, parts, plan, ports, gap=layout.DEVICE_GAP, inside=False, capacitors=None,
              compact=False):
    """Draw plan, a list of (well net or None, part names), bottom to top.

    Parts in a row stand gap apart. An entry may also be a list of such pairs, segments that
    share one row and channel side by side, each well segment in a ring of its own. With inside,
    a row's channel lies under the top of its parts, so its tracks run over them on Metal3.
    Capacitors go above the top channel, or where capacitors places them (name: lower left of
    the MIM) over a Metal4 plane on vss. With compact, rows stand as close to the rings as the
    kit's well rules allow. Returns the drawing and the port pins.
    """
    drawing = layout.Drawing(name)
    placed = [part for entry in plan for _, row in segments_of(entry) for part in row]
    missing = [part for part, item in parts.items() if not isinstance(item, Mim) and part not in placed]
    unknown = [part for part in placed if part not in parts]
    if missing or unknown or len(set(placed)) != len(placed):
        raise RuntimeError(f"{name}: floor plan misses {missing}, names unknown {unknown} or repeats a part")

    router = layout.Router(drawing)
    space = COMPACT if compact else SPACING
    y = 1.6
    wells = []
    previous_well = None
    previous_ringed = False
    mims = [item for item in parts.values() if isinstance(item, Mim)]
    for band, entry in enumerate(plan):
        segments = segments_of(entry)
        split = isinstance(entry, list)
        well = ("split", band) if split else entry[0]
        ringed = any(net is not None for net, _ in segments)
        if well == previous_well and band:
            y += space["row"]
        if well != previous_well:
            if previous_ringed:
                if not isinstance(previous_well, tuple):
                    wells[-1]["top"] = y + space["head"]
                y += space["head"] + (space["well_gap"] if ringed else space["none_gap"])
            elif ringed and band:
                y += space["after_none"]
            if split:
                y += space["foot"] if ringed else space["none_foot"]
            elif well is not None:
                wells.append({"net": well, "bottom": y, "channels": []})
                y += space["foot"]
            else:
                y += space["none_foot"]
        previous_well = well
        previous_ringed = ringed

        # Place the row left to right
        pins = []
        top = y
        spans = segment_spans(parts, segments, gap)
        for (segment_well, row), (x, _) in zip(segments, spans):
            for part in row:
                pin_list, part_top = parts[part].draw(drawing, x, y + 0.4)
                pins += pin_list
                top = max(top, part_top)
                x += parts[part].width() + gap
        extra = []
        if band == len(plan) - 1 and capacitors is None:
            extra = [net for item in mims for net in (item.top, item.bottom)]

        # Give a row under a placed capacitor a vss track for its plane
        if capacitors is not None and "vss" not in [pin.net for pin in pins]:
            if any(capacitors[item.name][1] < top and capacitors[item.name][1] + item.l > y
                   for item in mims):
                extra.append("vss")
        bottom = top
        if inside:
            # Hang the tracks just under the gate straps, so the stubs down to them stay short
            nets = {pin.net for pin in pins} | set(extra)
            height = 2 * layout.CHANNEL_MARGIN + (len(nets) - 1) * layout.TRACK_PITCH
            bottom = max(y, top - 0.44 - height)
        channel_top, _ = router.channel(bottom, pins, extra)
        if split:
            # Ring each well segment within this row alone
            for (segment_well, _), (left, right) in zip(segments, spans):
                if segment_well is not None:
                    wells.append({"net": segment_well, "bottom": y - space["foot"],
                                  "top": max(channel_top, top) + space["head"],
                                  "left": left - 1.6, "right": right + 0.6, "channels": [band]})
        elif well is not None:
            wells[-1]["channels"].append(band)
        y = max(channel_top, top)
    if previous_ringed:
        if not isinstance(previous_well, tuple):
            wells[-1]["top"] = y + space["head"]
        y += space["head"]

    # Capacitors over the top channel, or where placed
    x = LEFT
    capacitor_pins = []
    footprints = []
    for item in mims:
        if capacitors is None:
            pins = item.draw(drawing, x, y + 1.0)
            x = pins.footprint.right + 2.0
        else:
            pins = item.draw(drawing, *capacitors[item.name])
            _plane(drawing, router, pins, name)
            footprints.append(pins.footprint)
        capacitor_pins += [(item.top, pins.top), (item.bottom, pins.bottom)]

    # Keep trunks to the left of capacitors, which are placed against the right side
    if footprints:
        router.keep_out(min(box.left for box in footprints), min(box.bottom for box in footprints),
                        float("inf"), max(box.top for box in footprints))
    capacitor_top = max(drawing.bbox().top, y)

    # Tie each well ring and the substrate ring into its channels
    content_right = row_extent(parts, plan, gap)
    for well in wells:
        well.setdefault("left", LEFT - 1.6)
        well.setdefault("right", content_right + 0.6)
        for band in well["channels"]:
            router.channels[band]["pins"].append(layout.Pin(well["net"], well["left"] + 0.18, 0, "stack"))
    for entry in router.channels:
        if "vss" in entry["tracks"]:
            entry["pins"].append(layout.Pin("vss", RING_LEFT + 0.18, 0, "stack"))

    # Drop the capacitor pins into the top channel, or the nearest one with their net
    for net, box in capacitor_pins:
        if capacitors is None:
            channel = router.channels[-1]
            if net not in channel["tracks"]:
                raise RuntimeError(f"{name}: capacitor net {net} has no track in the top channel")
        else:
            # A pad only lands on a track that it crosses, or its Metal4 would cross a plane
            holding = [entry for entry in router.channels
                       if box.bottom + 0.2 < entry["tracks"].get(net, -1.0) < box.top - 0.2]
            if not holding:
                raise RuntimeError(f"{name}: capacitor net {net} has no track under its pad")
            channel = min(holding, key=lambda entry: abs(entry["tracks"][net] - box.center().y))
        channel["pins"].append(layout.Pin(net, box.center().x, box.center().y, "down"))
    _, spans = router.finish()

    # Rings, boundary and port labels
    return close(drawing, router, name, ports, wells, spans, content_right, capacitor_top)


def close(drawing, router, name, ports, wells, spans, content_right, capacitor_top):
    """Draw the well rings, the substrate ring and the boundary, and label each port on its first track."""
    for well in wells:
        drawing.box("NWell", well["left"] - 0.24, well["bottom"] - 0.24,
                    well["right"] + 0.24, well["top"] + 0.24)
        layout.ring(drawing, well["left"], well["bottom"], well["right"], well["top"], "ntap")
    right = max(drawing.bbox().right, content_right) + 1.6
    top = max(capacitor_top, drawing.bbox().top) + 1.0
    layout.ring(drawing, RING_LEFT, 0.6, right, top, "ptap")
    drawing.box("prBoundary", 0, 0, right + 0.6, top + 0.6)

    # Label each port on its first track
    pins = {}
    for port in ports:
        for index, entry in enumerate(router.channels):
            if port in entry["tracks"]:
                track_y = entry["tracks"][port]
                xs = spans[(index, port)]
                box = (min(xs) - 0.1, track_y - 0.1, min(xs) + 0.1, track_y + 0.1)
                drawing.label("Metal3", port, *box)
                pins[port] = ("Metal3", box)
                break
        else:
            raise RuntimeError(f"{name}: port {port} has no track")
    return drawing, pins


def row_extent(parts, plan, gap=layout.DEVICE_GAP):
    extent = LEFT
    for entry in plan:
        extent = max(extent, segment_spans(parts, segments_of(entry), gap)[-1][1])
    return extent


def segment_spans(parts, segments, gap=layout.DEVICE_GAP):
    """Left and right ends of the parts of each segment of one row, rings kept apart."""
    spans = []
    x = LEFT
    previous = None
    for index, (well, row) in enumerate(segments):
        if index:
            x += (0.6 if previous is not None else 0.0) + SEGMENT_GAP + (1.6 if well is not None else 0.0)
        width = sum(parts[part].width() for part in row) + gap * (len(row) - 1)
        spans.append((x, x + width))
        x += width
        previous = well
    return spans


def segments_of(entry):
    """The (well, part names) segments of one plan entry."""
    return entry if isinstance(entry, list) else [entry]


def rows(plan):
    """Every (well, part names) segment of a plan, bottom to top and left to right."""
    return [segment for entry in plan for segment in segments_of(entry)]


def _plane(drawing, router, pins, name):
    """A Metal4 plane on vss under a MIM, between its pads, tied down into a vss track."""
    # M4.f asks 0.6 um beside a line over 5 um wide
    spacing = 0.6
    left = pins.bottom.right + spacing
    right = pins.top.left - spacing
    bottom, top = pins.footprint.bottom, pins.footprint.top
    drawing.box("Metal4", left, bottom, right, top)
    router.keep_out(pins.footprint.left, bottom, pins.footprint.right, top)
    for entry in router.channels:
        track = entry["tracks"].get("vss")
        if track is not None and bottom + 0.2 < track < top - 0.2:
            entry["pins"].append(layout.Pin("vss", tech.snap((left + right) / 2), track, "up"))
            return
    raise RuntimeError(f"{name}: no vss track under the plane at {bottom:.2f} to {top:.2f} um")


def place_over(drawing, router, capacitors):
    """Place the capacitors in a row over the devices, from the bottom left.

    MIM lies above Metal4, so only the plates' Metal4 pads and their leads up to the top channel
    block the trunks.
    """
    x, y = LEFT, 2.0
    placed = []
    for item in capacitors:
        pins = item.draw(drawing, x, y)
        placed.append((item.top, pins.top))
        placed.append((item.bottom, pins.bottom))
        x = pins.footprint.right + 2.0
    for _, box in placed:
        steps = max(1, round((box.width() - 0.2) / 0.2))
        for index in range(steps + 1):
            router.blocked.append((box.left + 0.1 + index * (box.width() - 0.2) / steps,
                                   box.bottom - 0.2, box.top + 0.2))
    return placed
