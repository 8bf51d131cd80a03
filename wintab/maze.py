# Grid router for the section's wiring

import heapq

import numpy as np

from wintab import tech

LAYERS = ["Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# Metal3 and Metal5 run across, Metal2 and Metal4 along
ACROSS = {"Metal2": False, "Metal3": True, "Metal4": False, "Metal5": True}

PITCH = 0.6
WIDTH = 0.2
PAD = 0.38
VIA = 0.19

# A node is blocked when a pad centred on it would come closer than the wide-metal space (Mn.e)
CLEARANCE = 0.24 + PAD / 2

FREE = -1
BLOCKED = -2

STEP_COST = 1.0
WRONG_WAY_COST = 4.0
VIA_COST = 4.0


class RoutingError(RuntimeError):
    pass


class Maze:
    """Nodes on a square grid over Metal2 to Metal5, each free, blocked or owned by one net."""

    def __init__(self, left, bottom, right, top, pitch=PITCH):
        self.pitch = pitch
        self.left = tech.snap(left)
        self.bottom = tech.snap(bottom)
        self.columns = int((right - left) / pitch) + 1
        self.rows = int((top - bottom) / pitch) + 1
        self.owner = np.full((len(LAYERS), self.columns, self.rows), FREE, dtype=np.int32)
        self.nets = []
        self.paths = {}

    # Coordinates

    def x(self, column):
        return tech.snap(self.left + column * self.pitch)

    def y(self, row):
        return tech.snap(self.bottom + row * self.pitch)

    def column(self, x):
        return int(round((x - self.left) / self.pitch))

    def row(self, y):
        return int(round((y - self.bottom) / self.pitch))

    def span(self, low, high, origin, count):
        first = max(0, int(np.ceil((low - origin) / self.pitch - 1e-9)))
        last = min(count - 1, int(np.floor((high - origin) / self.pitch + 1e-9)))
        return first, last

    def net_index(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    # Obstacles and claims

    def block(self, layer, box, clearance=CLEARANCE):
        """Block every node whose pad would come too close to box (left, bottom, right, top)."""
        left, bottom, right, top = box
        first_column, last_column = self.span(left - clearance, right + clearance, self.left, self.columns)
        first_row, last_row = self.span(bottom - clearance, top + clearance, self.bottom, self.rows)
        if first_column <= last_column and first_row <= last_row:
            self.owner[LAYERS.index(layer), first_column:last_column + 1, first_row:last_row + 1] = BLOCKED

    def claim(self, net, layer, box, clearance=CLEARANCE):
        """Give the free nodes near box to net, so that no other net passes them."""
        index = self.net_index(net)
        left, bottom, right, top = box
        first_column, last_column = self.span(left - clearance, right + clearance, self.left, self.columns)
        first_row, last_row = self.span(bottom - clearance, top + clearance, self.bottom, self.rows)
        if first_column > last_column or first_row > last_row:
            return
        window = self.owner[LAYERS.index(layer), first_column:last_column + 1, first_row:last_row + 1]
        window[window == FREE] = index

    def usable(self, net_index, layer, column, row):
        value = self.owner[layer, column, row]
        return value == FREE or value == net_index

    # Search

    def route(self, net, terminals):
        """Join the terminals into one tree of nodes.

        A terminal is a node (layer name, column, row) or a list of nodes already joined to each
        other, such as the two ends of one track.
        """
        index = self.net_index(net)
        groups = [[(LAYERS.index(item[0]), item[1], item[2]) for item in
                   (terminal if isinstance(terminal, list) else [terminal])] for terminal in terminals]
        nodes = [node for group in groups for node in group]
        for node in nodes:
            if not (0 <= node[1] < self.columns and 0 <= node[2] < self.rows):
                raise RoutingError(f"{net}: terminal {node} lies off the grid")
            if not self.usable(index, *node):
                raise RoutingError(f"{net}: terminal at ({self.x(node[1])}, {self.y(node[2])}) "
                                   f"on {LAYERS[node[0]]} is blocked")
            self.owner[node] = index
        tree = set(groups[0])
        paths = []
        first = groups[0][0]
        remaining = sorted(groups[1:], key=lambda group: min(abs(node[1] - first[1]) + abs(node[2] - first[2])
                                                             for node in group))
        for group in remaining:
            if tree & set(group):
                tree.update(group)
                continue
            path = self._search(index, group, tree)
            if path is None:
                start = group[0]
                raise RoutingError(f"{net}: no path from ({self.x(start[1])}, {self.y(start[2])}) "
                                   f"on {LAYERS[start[0]]}")
            tree.update(group)
            for node in path:
                self.owner[node] = index
            tree.update(path)
            paths.append(path)
        self.paths.setdefault(net, []).extend(paths)
        return paths

    def _search(self, index, starts, tree):
        columns = [node[1] for node in tree]
        rows = [node[2] for node in tree]
        low_column, high_column = min(columns), max(columns)
        low_row, high_row = min(rows), max(rows)

        def estimate(node):
            dx = max(low_column - node[1], 0, node[1] - high_column)
            dy = max(low_row - node[2], 0, node[2] - high_row)
            return (dx + dy) * STEP_COST

        frontier = [(estimate(start), 0.0, start) for start in starts]
        heapq.heapify(frontier)
        cost = {start: 0.0 for start in starts}
        previous = {start: None for start in starts}
        while frontier:
            _, spent, node = heapq.heappop(frontier)
            if spent > cost.get(node, float("inf")):
                continue
            if node in tree:
                path = []
                while node is not None:
                    path.append(node)
                    node = previous[node]
                return path[::-1]
            layer, column, row = node
            across = ACROSS[LAYERS[layer]]
            steps = [((layer, column + 1, row), across), ((layer, column - 1, row), across),
                     ((layer, column, row + 1), not across), ((layer, column, row - 1), not across)]
            moves = [(item, STEP_COST if along else WRONG_WAY_COST) for item, along in steps]
            if layer > 0:
                moves.append(((layer - 1, column, row), VIA_COST))
            if layer < len(LAYERS) - 1:
                moves.append(((layer + 1, column, row), VIA_COST))
            for item, step in moves:
                if not (0 <= item[1] < self.columns and 0 <= item[2] < self.rows):
                    continue
                if not self.usable(index, *item):
                    continue
                total = spent + step
                if total < cost.get(item, float("inf")):
                    cost[item] = total
                    previous[item] = node
                    heapq.heappush(frontier, (total + estimate(item), total, item))
        return None

    # Drawing

    def draw(self, drawing):
        """Draw every routed path as wires, pads and vias."""
        for net, paths in self.paths.items():
            for path in paths:
                self._draw_path(drawing, path)

    def _draw_path(self, drawing, path):
        half = WIDTH / 2
        start = 0
        for position in range(1, len(path) + 1):
            ended = position == len(path) or path[position][0] != path[start][0]
            if ended:
                run = path[start:position]
                layer = LAYERS[run[0][0]]
                for first, second in _straight(run):
                    x1, y1 = self.x(first[1]), self.y(first[2])
                    x2, y2 = self.x(second[1]), self.y(second[2])
                    drawing.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                                max(x1, x2) + half, max(y1, y2) + half)
                if len(run) == 1:
                    x1, y1 = self.x(run[0][1]), self.y(run[0][2])
                    drawing.square(layer, x1, y1, PAD)
                if position < len(path):
                    lower, upper = sorted((path[position - 1][0], path[position][0]))
                    x1, y1 = self.x(path[position][1]), self.y(path[position][2])
                    via(drawing, LAYERS[lower], LAYERS[upper], x1, y1)
                start = position


def _straight(run):
    """The straight pieces of a run of nodes on one layer, as pairs of end nodes."""
    pieces = []
    start = 0
    for index in range(1, len(run)):
        heading = (run[index][1] - run[index - 1][1], run[index][2] - run[index - 1][2])
        if index + 1 < len(run):
            following = (run[index + 1][1] - run[index][1], run[index + 1][2] - run[index][2])
            if following == heading:
                continue
        pieces.append((run[start], run[index]))
        start = index
    return pieces


def via(drawing, lower, upper, x, y):
    """A via with a pad on each of its two layers."""
    name = VIAS[(lower, upper)]
    drawing.square(lower, x, y, PAD)
    drawing.square(upper, x, y, PAD)
    drawing.square(name, x, y, VIA)
