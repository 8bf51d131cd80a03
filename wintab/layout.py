# Rows, channels and trunks

import dataclasses

import klayout.db as db

from wintab import tech

VIA = 0.19
STUB = 0.20
TRACK = 0.20
TRACK_PITCH = 0.48
TRUNK_PITCH = 0.56
CHANNEL_MARGIN = 0.45
DEVICE_GAP = 1.0
KEEPOUT_MARGIN = 0.35
STUB_LEAST = 0.75


@dataclasses.dataclass
class Pin:
    net: str
    x: float
    y: float
    kind: str = "stub"  # stub, stack (Via1 and Via2 on the track), down (Metal4 from above), up (Via3 alone)
    # or rise (Metal4 from below)


class Drawing:
    def __init__(self, name):
        tech.load_pcells()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.layers = {key: self.layout.layer(*value) for key, value in tech.LAYERS.items()}
        self._pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((tech.snap(x1), tech.snap(x2)))
        bottom, top = sorted((tech.snap(y1), tech.snap(y2)))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, number, x, y):
        self.square(f"Via{number}", x, y, VIA)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit PCell {name} did not build with {params}")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(tech.snap(x), tech.snap(y))))

    def label(self, layer, net, x1, y1, x2, y2):
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        self.cell.shapes(self.layers[f"{layer}.pin"]).insert(
            db.DText(net, db.DTrans(tech.snap((x1 + x2) / 2), tech.snap((y1 + y2) / 2))))

    def shapes_of(self, cell, layer):
        boxes = []
        iterator = cell.begin_shapes_rec(self.layers[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                boxes.append(shape.dbox.transformed(iterator.dtrans()))
            iterator.next()
        return boxes

    def bbox(self):
        return self.cell.dbbox()

    def write(self, path):
        self.layout.write(path)


class Router:
    """Channel tracks on Metal3 and trunks on Metal4 for the pins of a stack of rows."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.channels = []
        self.keepouts = []
        self.blocked = []

    def keep_out(self, left, bottom, right, top):
        """Keep every trunk clear of a box that holds other Metal4."""
        self.keepouts.append((left, bottom, right, top))

    def channel(self, bottom, pins, extra=()):
        nets = []
        for pin in sorted(pins, key=lambda item: item.x):
            if pin.net not in nets:
                nets.append(pin.net)
        nets += [net for net in extra if net not in nets]
        tracks = {net: bottom + CHANNEL_MARGIN + index * TRACK_PITCH for index, net in enumerate(nets)}
        entry = {"pins": list(pins), "tracks": tracks, "extra": {}}
        self.channels.append(entry)
        top = bottom + 2 * CHANNEL_MARGIN + max(0, len(nets) - 1) * TRACK_PITCH
        return top, tracks

    def finish(self):
        drawing = self.drawing
        spans = {}
        where = {}
        for index, entry in enumerate(self.channels):
            for net in entry["tracks"]:
                where.setdefault(net, []).append(index)
        trunks = self._place_trunks(where)

        # Stubs and track spans
        for index, entry in enumerate(self.channels):
            for pin in entry["pins"]:
                track_y = entry["tracks"][pin.net]
                if pin.kind == "stub":
                    low, high = sorted((pin.y, track_y))
                    # Lengthen a short stub upward to the Metal2 minimum area
                    high = max(high, low + STUB_LEAST - 0.29)
                    drawing.box("Metal2", pin.x - STUB / 2, low - 0.145,
                                pin.x + STUB / 2, high + 0.145)
                    drawing.via(2, pin.x, track_y)
                elif pin.kind == "stack":
                    drawing.box("Metal2", pin.x - 0.19, track_y - 0.19, pin.x + 0.19, track_y + 0.19)
                    drawing.via(1, pin.x, track_y)
                    drawing.via(2, pin.x, track_y)
                elif pin.kind == "down":
                    drawing.box("Metal4", pin.x - STUB / 2, track_y - 0.145,
                                pin.x + STUB / 2, pin.y)
                    drawing.via(3, pin.x, track_y)
                elif pin.kind == "up":
                    drawing.via(3, pin.x, track_y)
                elif pin.kind == "rise":
                    drawing.box("Metal4", pin.x - STUB / 2, pin.y,
                                pin.x + STUB / 2, track_y + 0.145)
                    drawing.via(3, pin.x, track_y)
                else:
                    raise ValueError(f"unknown pin kind {pin.kind}")
                spans.setdefault((index, pin.net), []).append(pin.x)
            for net in entry["tracks"]:
                if net in trunks:
                    spans.setdefault((index, net), []).append(trunks[net])
                    drawing.via(3, trunks[net], entry["tracks"][net])

        # Keep every track above the Metal3 minimum area
        for (index, net), xs in spans.items():
            track_y = self.channels[index]["tracks"][net]
            left, right = min(xs) - 0.145, max(xs) + 0.145
            if right - left < 0.8:
                right = left + 0.8
            drawing.box("Metal3", left, track_y - TRACK / 2, right, track_y + TRACK / 2)

        # Trunks
        for net, x in trunks.items():
            ys = [self.channels[index]["tracks"][net] for index in where[net]]
            drawing.box("Metal4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
        return trunks, spans

    def _place_trunks(self, where):
        """Put each trunk near the middle of its pins, clear of other Metal4 in its height."""
        occupied = list(self.blocked)
        for index, entry in enumerate(self.channels):
            for pin in entry["pins"]:
                if pin.kind == "down":
                    occupied.append((pin.x, entry["tracks"][pin.net] - 0.2, pin.y + 0.2))
                elif pin.kind == "rise":
                    occupied.append((pin.x, pin.y - 0.2, entry["tracks"][pin.net] + 0.2))
        multi = [net for net, channels in where.items() if len(channels) > 1]
        height = {net: max(where[net]) - min(where[net]) for net in multi}
        trunks = {}
        for net in sorted(multi, key=lambda name: (-height[name], name)):
            ys = [self.channels[index]["tracks"][net] for index in where[net]]
            low, high = min(ys) - 0.2, max(ys) + 0.2
            xs = sorted(pin.x for index in where[net] for pin in self.channels[index]["pins"]
                        if pin.net == net)
            if not xs:
                raise RuntimeError(f"net {net} has tracks but no pins")
            wanted = xs[len(xs) // 2]
            for step in range(2000):
                offset = (step + 1) // 2 * 0.28 * (1 if step % 2 else -1)
                x = round(wanted + offset, 3)
                clear = all(abs(x - other) >= TRUNK_PITCH or top < low or bottom > high
                            for other, bottom, top in occupied)
                outside = all(x < left - KEEPOUT_MARGIN or x > right + KEEPOUT_MARGIN
                              or top < low or bottom > high
                              for left, bottom, right, top in self.keepouts)
                if clear and outside:
                    break
            else:
                raise RuntimeError(f"no room for the trunk of {net}")
            trunks[net] = x
            occupied.append((x, low, high))
        return trunks


def ring(drawing, x1, y1, x2, y2, kind, width=0.36):
    """A closed tap ring on Activ with contacts and Metal1; kind is ptap or ntap."""
    for layer in ("Activ",):
        _frame(drawing, layer, x1, y1, x2, y2, width)
    if kind == "ptap":
        _frame(drawing, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03, width + 0.06)
    _frame(drawing, "Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02, width - 0.04)
    half = width / 2

    # Contacts along each side, kept off the corners
    for horizontal_y in (y1 + half, y2 - half):
        _contact_row(drawing, x1 + width + 0.1, x2 - width - 0.1, horizontal_y, horizontal=True)
    for vertical_x in (x1 + half, x2 - half):
        _contact_row(drawing, y1 + width + 0.1, y2 - width - 0.1, vertical_x, horizontal=False)


def _frame(drawing, layer, x1, y1, x2, y2, width):
    drawing.box(layer, x1, y1, x2, y1 + width)
    drawing.box(layer, x1, y2 - width, x2, y2)
    drawing.box(layer, x1, y1, x1 + width, y2)
    drawing.box(layer, x2 - width, y1, x2, y2)


def _contact_row(drawing, start, stop, middle, horizontal):
    pitch = 0.5
    count = int((stop - start - 0.16) / pitch) + 1
    for index in range(max(count, 0)):
        position = start + 0.08 + index * pitch
        if horizontal:
            drawing.square("Cont", position, middle, 0.16)
        else:
            drawing.square("Cont", middle, position, 0.16)
