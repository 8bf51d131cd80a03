# Rows with their tracks over the devices

from wintab import floorplan, layout
from wintab.devices import Mim

# A stub shorter than this leaves its Metal2 under the 0.144 um2 minimum area
STUB_CLEARANCE = 0.45


def track_levels(pins, bottom, extra=()):
    """Give every net of pins a Metal3 level from bottom upwards, clear of its own pins' levels.

    Levels step by the track pitch. A level that would put a net's track within STUB_CLEARANCE
    of one of its own pins is left to another net, or skipped.
    """
    nets = []
    for pin in sorted(pins, key=lambda item: item.x):
        if pin.net not in nets:
            nets.append(pin.net)
    nets += [net for net in extra if net not in nets]
    levels = {}
    for net in nets:
        levels[net] = [pin.y for pin in pins if pin.net == net and pin.kind == "stub"]

    tracks = {}
    level = bottom
    waiting = list(nets)
    while waiting:
        for net in waiting:
            if all(abs(level - pin_y) >= STUB_CLEARANCE for pin_y in levels[net]):
                tracks[net] = round(level, 3)
                waiting.remove(net)
                level += layout.TRACK_PITCH
                break
        else:
            level += layout.TRACK_PITCH / 4
    return tracks


def draw_rows(name, parts, plan, ports):
    """Draw plan, a list of (well net or None, part names), bottom to top, with capacitors over it.

    Each row's tracks start just above the row's bottom and run over its devices, so a row only
    grows past its devices where it has more nets than the devices' height holds.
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
        x = floorplan.LEFT
        pins = []
        top = y
        for part in row:
            pin_list, part_top = parts[part].draw(drawing, x, y + 0.4)
            pins += pin_list
            top = max(top, part_top)
            x += parts[part].width() + layout.DEVICE_GAP

        # Tracks over the row
        extra = []
        if band == len(plan) - 1:
            extra = [net for item in capacitors for net in (item.top, item.bottom)]
        tracks = track_levels(pins, y + layout.CHANNEL_MARGIN, extra)
        if not tracks:
            raise RuntimeError(f"{name}: row {band} has no pins to route")
        router.channels.append({"pins": list(pins), "tracks": tracks, "extra": {}})
        if well is not None:
            wells[-1]["channels"].append(band)
        y = max(top + 2 * layout.CHANNEL_MARGIN, max(tracks.values()) + layout.CHANNEL_MARGIN)
    if previous_well is not None:
        wells[-1]["top"] = y + 0.6
        y += 0.6

    # Capacitors over the rows
    capacitor_pins = floorplan.place_over(drawing, router, capacitors)
    capacitor_top = max(drawing.bbox().top, y)

    # Tie each well ring and the substrate ring into its tracks
    content_right = floorplan.row_extent(parts, plan)
    for well in wells:
        well["left"] = floorplan.LEFT - 1.6
        well["right"] = content_right + 0.6
        for band in well["channels"]:
            router.channels[band]["pins"].append(layout.Pin(well["net"], well["left"] + 0.18, 0, "stack"))
    for entry in router.channels:
        if "vss" in entry["tracks"]:
            entry["pins"].append(layout.Pin("vss", floorplan.RING_LEFT + 0.18, 0, "stack"))

    # Take the capacitor pins up to the top row's tracks
    top_channel = router.channels[-1]
    for net, box in capacitor_pins:
        if net not in top_channel["tracks"]:
            raise RuntimeError(f"{name}: capacitor net {net} has no track in the top row")
        top_channel["pins"].append(layout.Pin(net, box.center().x, box.top, "rise"))
    _, spans = router.finish()

    # Rings, boundary and port labels
    return floorplan.close(drawing, router, name, ports, wells, spans, content_right, capacitor_top)
