# Grid router and the assembly's ways out of a pin

import klayout.db as db
import pytest

from wintab import assembly, layout, maze


def joined(path):
    """True when each node of a path is one step or one via from the next."""
    for (layer_a, column_a, row_a), (layer_b, column_b, row_b) in zip(path, path[1:]):
        step = abs(layer_a - layer_b) + abs(column_a - column_b) + abs(row_a - row_b)
        if step != 1:
            return False
    return True


def test_two_terminals_join_on_an_empty_grid():
    grid = maze.Maze(0, 0, 12, 12)
    paths = grid.route("a", [("Metal3", 2, 2), ("Metal3", 15, 2)])
    assert len(paths) == 1
    path = paths[0]
    assert joined(path)
    assert {path[0], path[-1]} == {(1, 2, 2), (1, 15, 2)}

    # Metal3 runs across, so a straight run needs no via
    assert all(node[0] == 1 for node in path)


def test_a_blocked_box_is_passed_around():
    grid = maze.Maze(0, 0, 12, 12)
    for layer in maze.LAYERS:
        grid.block(layer, (4.0, 0.0, 5.0, 6.0))
    path = grid.route("a", [("Metal3", 2, 2), ("Metal3", 15, 2)])[0]
    assert joined(path)
    blocked = grid.owner == maze.BLOCKED
    assert not any(blocked[node] for node in path)
    assert max(node[2] for node in path) * grid.pitch > 6.0


def test_a_second_net_never_takes_a_node_of_the_first():
    grid = maze.Maze(0, 0, 12, 12)
    first = grid.route("a", [("Metal3", 2, 10), ("Metal3", 15, 10)])[0]
    second = grid.route("b", [("Metal4", 8, 2), ("Metal4", 8, 18)])[0]
    assert joined(second)
    assert not set(first) & set(second)


def test_a_terminal_on_a_blocked_node_fails():
    grid = maze.Maze(0, 0, 12, 12)
    grid.block("Metal3", (1.0, 1.0, 1.4, 1.4))
    with pytest.raises(maze.RoutingError, match="blocked"):
        grid.route("a", [("Metal3", 2, 2), ("Metal3", 15, 2)])


def test_an_enclosed_terminal_fails():
    grid = maze.Maze(0, 0, 12, 12)
    for layer in maze.LAYERS:
        grid.block(layer, (0.0, 0.0, 12.0, 12.0))
        grid.owner[maze.LAYERS.index(layer), 5:8, 5:8] = maze.FREE
    grid.owner[maze.LAYERS.index("Metal3"), 15, 15] = maze.FREE
    with pytest.raises(maze.RoutingError, match="no path"):
        grid.route("a", [("Metal3", 6, 6), ("Metal3", 15, 15)])


def test_nodes_of_one_group_count_as_joined():
    grid = maze.Maze(0, 0, 12, 12)
    paths = grid.route("a", [[("Metal3", 2, 2), ("Metal3", 18, 2)], ("Metal3", 17, 2)])
    assert len(paths) == 1
    assert len(paths[0]) == 2


def test_a_turn_draws_a_via_with_pads_on_both_layers():
    drawing = layout.Drawing("maze_case")
    grid = maze.Maze(0, 0, 12, 12)
    grid.route("a", [("Metal3", 2, 2), ("Metal4", 2, 12)])
    grid.draw(drawing)
    vias = drawing.shapes_of(drawing.cell, "Via3")
    assert len(vias) == 1
    assert round(vias[0].width(), 3) == maze.VIA
    wires = [box for box in drawing.shapes_of(drawing.cell, "Metal4") if box.height() > 1.0]
    assert wires and all(round(box.width(), 3) == maze.WIDTH for box in wires)


class Track:
    """A cell of one Metal3 track, its pin at the left end."""

    name = "track_case"

    def draw(self):
        drawing = layout.Drawing(self.name)
        drawing.box("Metal3", 2.0, 4.9, 8.0, 5.1)
        drawing.box("prBoundary", 0.0, 0.0, 10.0, 10.0)
        self.pins = {"a": ("Metal3", (2.0, 4.9, 2.2, 5.1))}
        return drawing


def test_a_way_out_on_the_left_ends_on_a_node_beyond_the_cell():
    block = assembly.Assembly("assembly_case", 0, 0, 30, 20)
    cell = Track()
    block.place("X1", cell, cell.draw(), 10.0, 5.0)
    layer, column, row = block.terminal("a", "X1", "a", "left", "Metal4")
    assert layer == "Metal4"
    assert block.maze.x(column) < 10.0
    assert abs(block.maze.y(row) - 10.0) <= 0.6 * 2


def test_a_port_the_cell_lacks_fails():
    block = assembly.Assembly("assembly_case", 0, 0, 30, 20)
    cell = Track()
    block.place("X1", cell, cell.draw(), 10.0, 5.0)
    with pytest.raises(assembly.AssemblyError, match="no pin b"):
        block.terminal("b", "X1", "b", "left")


def test_a_pin_walled_in_by_another_net_fails():
    block = assembly.Assembly("assembly_case", 0, 0, 30, 20)
    cell = Track()
    block.place("X1", cell, cell.draw(), 10.0, 5.0)
    for layer in ("Metal3", "Metal4"):
        block.drawing.box(layer, 0.0, 0.0, 9.9, 20.0)
        prop = block.index.properties_id([["net", "other"]])
        block.index_cell.shapes(block.index_layers[layer]).insert(db.DBox(0.0, 0.0, 9.9, 20.0), prop)
    with pytest.raises(assembly.AssemblyError, match="no way out"):
        block.terminal("a", "X1", "a", "left", "Metal4")
