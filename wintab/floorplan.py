# Rows of parts with channels, wells and rings

from wintab import layout
from wintab.devices import Mim

LEFT = 3.4
RING_LEFT = 0.6


def draw_rows(name, parts, plan, ports, capacitors_over=False):
    """Draw plan, a list of (well net or None, part names), bottom to top.

    Capacitors go above the top channel, or over the rows with capacitors_over.
    Returns the drawing and the port pins.
    """
    drawing = layout.Drawing(name)
    placed = [part for _, row in plan for part in row]
    missing = [part for part, item in parts.items() if not isinstance(item, Mim) and part not in placed]
    unknown = [part for part in placed if part not in parts]
    if missing or unknown or len(set(placed)) != len(placed):
        raise RuntimeError(f"{name}: floor plan misses {missing}, names unknown {unknown} or repeats a part")

    router = layout.Router(drawing)
    y = 1.6
    wells = []
    previous_well = None
    capacitors = [item for item in parts.values() if isinstance(item, Mim)]
    for band, (well, row) in enumerate(plan):
        if well != previous_well:
            if previous_well is not None:
                wells[-1]["top"] = y + 0.6
                y += 0.6 + 2.6
            if well is not None:
                wells.append({"net": well, "bottom": y, "channels": []})
                y += 1.2
            else:
                y += 0.6
        previous_well = well

        # Place the row left to right
        x = LEFT
        pins = []
        top = y
        for part in row:
            pin_list, part_top = parts[part].draw(drawing, x, y + 0.4)
            pins += pin_list
            top = max(top, part_top)
            x += parts[part].width() + layout.DEVICE_GAP
        extra = []
        if band == len(plan) - 1:
            extra = [net for item in capacitors for net in (item.top, item.bottom)]
        channel_top, _ = router.channel(top, pins, extra)
        if well is not None:
            wells[-1]["channels"].append(band)
        y = channel_top
    if previous_well is not None:
        wells[-1]["top"] = y + 0.6
        y += 0.6

    # Capacitors over the top channel
    x = LEFT
    capacitor_pins = []
    if capacitors_over:
        capacitor_pins = place_over(drawing, router, capacitors)
    else:
        for item in capacitors:
            pins = item.draw(drawing, x, y + 1.0)
            capacitor_pins += [(item.top, pins.top), (item.bottom, pins.bottom)]
            x = pins.footprint.right + 2.0
    capacitor_top = max(drawing.bbox().top, y)

    # Tie each well ring and the substrate ring into its channels
    content_right = row_extent(parts, plan)
    for well in wells:
        well["left"] = LEFT - 1.6
        well["right"] = content_right + 0.6
        for band in well["channels"]:
            router.channels[band]["pins"].append(layout.Pin(well["net"], well["left"] + 0.18, 0, "stack"))
    for entry in router.channels:
        if "vss" in entry["tracks"]:
            entry["pins"].append(layout.Pin("vss", RING_LEFT + 0.18, 0, "stack"))

    # Drop the capacitor pins into the top channel
    top_channel = router.channels[-1]
    for net, box in capacitor_pins:
        if net not in top_channel["tracks"]:
            raise RuntimeError(f"{name}: capacitor net {net} has no track in the top channel")
        if capacitors_over:
            top_channel["pins"].append(layout.Pin(net, box.center().x, box.top, "up"))
        else:
            top_channel["pins"].append(layout.Pin(net, box.center().x, box.center().y, "down"))
    _, spans = router.finish()

    # Rings and boundary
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


def row_extent(parts, plan):
    extent = LEFT
    for _, row in plan:
        x = LEFT
        for part in row:
            x += parts[part].width() + layout.DEVICE_GAP
        extent = max(extent, x - layout.DEVICE_GAP)
    return extent
