# Cells placed in a block, their pins brought to the router's grid

import dataclasses

import klayout.db as db

from wintab import maze, tech
from wintab.layout import Drawing

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}

# Space kept from foreign metal by every piece of a terminal (Mn.e, wide neighbours)
SPACE = 0.25
HALF = maze.WIDTH / 2
PAD_HALF = maze.PAD / 2
MARGIN = 0.7

# Pads of two nets may stand at the plain space (Mn.b), being narrower than a wide line
CLAIM_CLEARANCE = 0.21 + PAD_HALF

# Metal1 encloses Via1 by 0.01 um on every side (V1.c)
M1_HALF = 0.15

# A wire runs this far past a via's centre, for the 0.05 um end enclosure (Vn.c1)
VIA_END = 0.145


class AssemblyError(RuntimeError):
    pass


@dataclasses.dataclass
class Placed:
    name: str
    cell: object
    drawing: Drawing
    trans: db.DTrans

    def box(self):
        return self.drawing.cell.dbbox().transformed(self.trans)

    def pin_box(self, port):
        if port not in self.cell.pins:
            raise AssemblyError(f"{self.name}: {self.cell.name} has no pin {port}")
        layer, (x1, y1, x2, y2) = self.cell.pins[port]
        return layer, db.DBox(x1, y1, x2, y2).transformed(self.trans)


class Assembly:
    """A top cell that holds placed cells, the pieces that reach their pins, and a grid router."""

    def __init__(self, name, left, bottom, right, top):
        self.drawing = Drawing(name)
        self.maze = maze.Maze(left, bottom, right, top)
        self.placed = {}
        self.sources = {}
        self.index = db.Layout()
        self.index.dbu = 0.001
        self.index_cell = self.index.create_cell("index")
        self.index_layers = {metal: self.index.layer(number + 1000, 0)
                             for number, metal in enumerate(METALS)}
        self.terminals = {}
        self.rails = {}

    # Placement

    def place(self, name, cell, drawing, x, y, rotation=0, mirror=False):
        """Place a drawn cell with its bounding box's lower left at (x, y) after the turn."""
        source = self.sources.get(drawing.name)
        if source is None:
            source = self.drawing.layout.create_cell(drawing.name)
            source.copy_tree(drawing.cell)
            self.sources[drawing.name] = source
        turn = db.DTrans(rotation // 90, mirror, 0, 0)
        box = drawing.cell.dbbox().transformed(turn)
        trans = db.DTrans(rotation // 90, mirror, tech.snap(x - box.left), tech.snap(y - box.bottom))
        # GDS property 61 names the instance for viewers
        named = self.drawing.layout.properties_id([[61, name]])
        self.drawing.cell.insert(db.DCellInstArray(source.cell_index(), trans), named)
        placed = Placed(name, cell, drawing, trans)
        self.placed[name] = placed

        # Index its metal and block the grid under it
        for metal in METALS:
            number = tech.LAYERS[metal]
            layer = drawing.layout.find_layer(*number)
            if layer is None:
                continue
            iterator = drawing.cell.begin_shapes_rec(layer)
            while not iterator.at_end():
                shape = iterator.shape()
                if not shape.is_text():
                    piece = shape.dbbox().transformed(iterator.dtrans()).transformed(trans)
                    self.index_cell.shapes(self.index_layers[metal]).insert(piece)
                    if metal in maze.LAYERS:
                        self.maze.block(metal, (piece.left, piece.bottom, piece.right, piece.top))
                iterator.next()
        return placed

    # Terminals

    def own_shape(self, placed, port):
        """The merged metal of a pin in the placed cell, in the top cell's coordinates."""
        layer, pin = placed.pin_box(port)
        metal = layer.split(".")[0]
        number = tech.LAYERS[metal]
        index = placed.drawing.layout.find_layer(*number)
        region = db.Region(placed.drawing.cell.begin_shapes_rec(index)).merged()
        region.transform(placed.trans.to_itype(0.001))
        touching = region.interacting(db.Region(pin.to_itype(0.001)))
        if touching.is_empty():
            raise AssemblyError(f"{placed.name}.{port}: no {metal} under the pin")
        return metal, touching

    def clear(self, net, layer, box, own):
        """True when box on layer keeps its space from every shape of another net."""
        window = box.enlarged(SPACE, SPACE)
        shapes = self.index_cell.shapes(self.index_layers[layer])
        for shape in shapes.each_overlapping(window):
            owner = self.index.properties(shape.prop_id)
            if owner and dict(owner).get("net") == net:
                continue
            if own is not None and not own.interacting(db.Region(shape.box)).is_empty():
                continue
            return False
        return True

    def joined(self, net, *ways):
        """Several ways out of one pin, each (placed name, port, side, target), joined by the pin."""
        nodes = []
        for placed_name, port, side, target in ways:
            nodes.append(self.terminal(net, placed_name, port, side, target, keep=False))
        self.terminals.setdefault(net, []).append(nodes)
        return nodes

    def terminal(self, net, placed_name, port, side=None, target="Metal3", prefer=None, keep=True):
        """Bring a pin to a grid node.

        With side (left, right, bottom or top) the pin's own metal runs straight out of the cell
        on that side first. Then vias climb to target and a short jog reaches the nearest free node.
        """
        placed = self.placed[placed_name]
        metal, own = self.own_shape(placed, port)
        bounds = placed.box()
        shape = own.bbox().to_dtype(0.001)
        if side not in (None, "left", "right", "bottom", "top"):
            raise AssemblyError(f"{placed_name}.{port}: unknown side {side}")

        # Crossings of the pin's metal for a way out along a side, nearest the middle first
        positions = []
        if side is not None:
            if side in ("left", "right"):
                low, high, middle = shape.bottom + HALF, shape.top - HALF, shape.center().y
            else:
                low, high, middle = shape.left + HALF, shape.right - HALF, shape.center().x
            if high < low:
                low = high = (low + high) / 2
            count = max(1, int((high - low) / 0.01) + 1)
            positions = [tech.snap(low + index * (high - low) / max(count - 1, 1)) for index in range(count)]
            wanted = prefer if prefer is not None else middle
            positions.sort(key=lambda value: abs(value - wanted))

        # A way out along a side ends in a via, so its jog never runs on the corridor's layer
        if side is not None and METALS.index(target) <= METALS.index(metal):
            target = METALS[METALS.index(metal) + 1]
        layers = METALS[METALS.index(metal):METALS.index(target) + 1]
        if METALS.index(target) < METALS.index(metal):
            raise AssemblyError(f"{placed_name}.{port}: target {target} lies under the pin's {metal}")
        if side is None:
            trials = (self._finish(net, own, metal, layers, x, y, [], along)
                      for x, y, along in self._points(own))
        else:
            trials = (self._pieces(net, placed, own, metal, layers, side, position, bounds, shape)
                      for position in positions[:40] + positions[::5])
        for pieces in trials:
            if pieces is not None:
                break
        else:
            raise AssemblyError(f"{net}: no way out of {placed_name}.{port} ({side or 'in place'})")
        node, drawn = pieces
        prop = self.index.properties_id([["net", net]])
        for layer, box in drawn:
            self.drawing.box(layer, box.left, box.bottom, box.right, box.top)
            if layer in self.index_layers:
                self.index_cell.shapes(self.index_layers[layer]).insert(box, prop)
        self._claim(net, drawn, node)
        if keep:
            self.terminals.setdefault(net, []).append(node)
        return node

    def _pieces(self, net, placed, own, metal, layers, side, position, bounds, shape):
        """The shapes of one way from the pin to a node, or None where each is blocked."""
        grid = self.maze
        if side in ("left", "right"):
            y = position
            start = shape.left if side == "left" else shape.right
            first = grid.column(bounds.left - MARGIN) if side == "left" else grid.column(bounds.right + MARGIN)
            step = -1 if side == "left" else 1
            for count in range(6):
                column = first + step * count
                x = grid.x(column)
                half = M1_HALF if metal == "Metal1" else HALF
                corridor = (metal, db.DBox(min(start, x) - VIA_END, y - half, max(start, x) + VIA_END, y + half))
                found = self._finish(net, own, metal, layers, x, y, [corridor], along=False)
                if found is not None:
                    return found
            return None
        if side in ("bottom", "top"):
            x = position
            start = shape.bottom if side == "bottom" else shape.top
            first = grid.row(bounds.bottom - MARGIN) if side == "bottom" else grid.row(bounds.top + MARGIN)
            step = -1 if side == "bottom" else 1
            for count in range(6):
                row = first + step * count
                y = grid.y(row)
                half = M1_HALF if metal == "Metal1" else HALF
                corridor = (metal, db.DBox(x - half, min(start, y) - VIA_END, x + half, max(start, y) + VIA_END))
                found = self._finish(net, own, metal, layers, x, y, [corridor], along=True)
                if found is not None:
                    return found
            return None

        raise AssemblyError(f"unknown side {side}")

    def _points(self, own):
        """Via sites on the pin's own metal, those on a grid line first, each with its metal's run."""
        grid = self.maze
        sites = []
        for polygon in own.decompose_trapezoids_to_region().each():
            box = polygon.bbox().to_dtype(0.001)
            along = box.height() > box.width()
            length, thickness = (box.height(), box.width()) if along else (box.width(), box.height())
            if thickness < maze.VIA + 0.01 - 1e-6 or length < 2 * VIA_END - 1e-6:
                continue
            low = (box.bottom if along else box.left) + VIA_END
            high = (box.top if along else box.right) - VIA_END
            middle = box.center().x if along else box.center().y
            if along:
                lines = [grid.y(row) for row in range(grid.row(low) - 1, grid.row(high) + 2)]
            else:
                lines = [grid.x(column) for column in range(grid.column(low) - 1, grid.column(high) + 2)]
            centre = (low + high) / 2
            count = max(1, int((high - low) / 0.05) + 1)
            fine = [low + index * (high - low) / max(count - 1, 1) for index in range(count)]
            for rank, values in enumerate((lines, fine)):
                for value in values:
                    if low - 1e-6 <= value <= high + 1e-6:
                        point = (middle, value) if along else (value, middle)
                        sites.append((rank, abs(value - centre), point[0], point[1], along))
        sites.sort()
        return [(x, y, along) for _, _, x, y, along in sites[:200]]

    def _finish(self, net, own, metal, layers, x, y, drawn, along):
        """Climb from (x, y) to the target layer, then jog to a free node and check every piece.

        along is true where the metal under the via runs up and down, so that the target layer
        takes the via's end enclosure across it.
        """
        grid = self.maze
        target = layers[-1]
        x, y = tech.snap(x), tech.snap(y)
        pieces = list(drawn)
        for lower, upper in zip(layers, layers[1:]):
            if lower != metal:
                pieces.append((lower, _square(x, y, PAD_HALF)))
            pieces.append((CUTS[(lower, upper)], _square(x, y, maze.VIA / 2)))
        if len(layers) == 1:
            pieces.append((metal, _square(x, y, PAD_HALF)))
        for layer, box in pieces:
            if not layer.startswith("Via") and not self.clear(net, layer, box, own if layer == metal else None):
                return None

        # Nodes near the via, nearest first
        column, row = grid.column(x), grid.row(y)
        options = sorted(((column + dc, row + dr) for dc in (-1, 0, 1) for dr in (-2, -1, 0, 1, 2)),
                         key=lambda item: (abs(grid.x(item[0]) - x) + abs(grid.y(item[1]) - y)))
        index = grid.net_index(net)
        plane = maze.LAYERS.index(target)
        for node_column, node_row in options:
            if not (0 <= node_column < grid.columns and 0 <= node_row < grid.rows):
                continue
            if not grid.usable(index, plane, node_column, node_row):
                continue
            node_x, node_y = grid.x(node_column), grid.y(node_row)

            # One rectangle over the via and the node, so that no notch forms against the route
            if along:
                reach_x, reach_y = VIA_END, HALF
            else:
                reach_x, reach_y = HALF, VIA_END
            jog = [(target, db.DBox(min(x - reach_x, node_x - HALF), min(y - reach_y, node_y - HALF),
                                    max(x + reach_x, node_x + HALF), max(y + reach_y, node_y + HALF)))]
            jog.append((target, _square(node_x, node_y, PAD_HALF)))
            if all(self.clear(net, layer, box, own if layer == metal else None) for layer, box in jog):
                return (target, node_column, node_row), pieces + jog
        return None

    def _claim(self, net, drawn, node):
        """Nodes under the drawn pieces go to the net, those within space of them to no one."""
        grid = self.maze
        index = grid.net_index(net)
        for layer, box in drawn:
            if layer not in maze.LAYERS:
                continue
            plane = maze.LAYERS.index(layer)
            first_column, last_column = grid.span(box.left - CLAIM_CLEARANCE, box.right + CLAIM_CLEARANCE,
                                                  grid.left, grid.columns)
            first_row, last_row = grid.span(box.bottom - CLAIM_CLEARANCE, box.top + CLAIM_CLEARANCE,
                                            grid.bottom, grid.rows)
            for column in range(first_column, last_column + 1):
                for row in range(first_row, last_row + 1):
                    if grid.owner[plane, column, row] == maze.FREE:
                        grid.owner[plane, column, row] = maze.BLOCKED
        grid.owner[maze.LAYERS.index(node[0]), node[1], node[2]] = index

    def node_pin(self, net, layer, x, y, edge):
        """A node of its own for a port of the top cell, its pad run out to the edge at x = edge."""
        grid = self.maze
        column, row = grid.column(x), grid.row(y)
        if not grid.usable(grid.net_index(net), maze.LAYERS.index(layer), column, row):
            raise AssemblyError(f"{net}: the pin node at ({x}, {y}) is taken")
        node_x, node_y = grid.x(column), grid.y(row)
        box = db.DBox(min(edge, node_x - PAD_HALF), node_y - PAD_HALF, max(edge, node_x + PAD_HALF),
                      node_y + PAD_HALF)
        for other in self.index_cell.shapes(self.index_layers[layer]).each_overlapping(box.enlarged(SPACE, SPACE)):
            raise AssemblyError(f"{net}: the pin at ({x}, {y}) touches other {layer}")
        self.drawing.box(layer, box.left, box.bottom, box.right, box.top)
        prop = self.index.properties_id([["net", net]])
        self.index_cell.shapes(self.index_layers[layer]).insert(box, prop)
        self._claim(net, [(layer, box)], (layer, column, row))
        self.terminals.setdefault(net, []).append((layer, column, row))
        return (layer, column, row), box

    def rail(self, net, layer, box):
        """A wide wire of one net, whose every node inside joins the net's tree."""
        self.drawing.box(layer, *box)
        prop = self.index.properties_id([["net", net]])
        self.index_cell.shapes(self.index_layers[layer]).insert(db.DBox(*box), prop)
        grid = self.maze
        index = grid.net_index(net)
        plane = maze.LAYERS.index(layer)
        left, bottom, right, top = box
        inner = []
        first_column, last_column = grid.span(left - maze.CLEARANCE, right + maze.CLEARANCE, grid.left, grid.columns)
        first_row, last_row = grid.span(bottom - maze.CLEARANCE, top + maze.CLEARANCE, grid.bottom, grid.rows)
        for column in range(first_column, last_column + 1):
            for row in range(first_row, last_row + 1):
                x, y = grid.x(column), grid.y(row)
                if left + PAD_HALF <= x <= right - PAD_HALF and bottom + PAD_HALF <= y <= top - PAD_HALF:
                    if grid.owner[plane, column, row] in (maze.FREE, index):
                        grid.owner[plane, column, row] = index
                        inner.append((layer, column, row))
                elif grid.owner[plane, column, row] == maze.FREE:
                    grid.owner[plane, column, row] = maze.BLOCKED
        self.rails.setdefault(net, []).extend(inner)

    def via_array(self, cut, box, size=0.19, space=0.29, enclosure=0.1):
        """Cuts over the overlap of two wide wires."""
        left, bottom, right, top = box
        across = int((right - left - 2 * enclosure + space) / (size + space))
        along = int((top - bottom - 2 * enclosure + space) / (size + space))
        if across < 1 or along < 1:
            raise AssemblyError(f"no room for {cut} in {box}")
        x0 = (left + right) / 2 - (across * (size + space) - space) / 2
        y0 = (bottom + top) / 2 - (along * (size + space) - space) / 2
        for column in range(across):
            for row in range(along):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.drawing.box(cut, x, y, x + size, y + size)

    def route(self, order):
        for net in order:
            nodes = self.terminals.get(net, [])
            if net in self.rails:
                nodes = [self.rails[net]] + nodes
            if len(nodes) < 2:
                raise AssemblyError(f"{net}: {len(nodes)} terminal, nothing to join")
            self.maze.route(net, nodes)
        self.maze.draw(self.drawing)


def _square(x, y, half):
    return db.DBox(x - half, y - half, x + half, y + half)
