# Floorplan picture and area table

import struct
import subprocess
import sys

import klayout.db as db
import pytest

from wintab.views import picture

# Unit cell 3 x 4 um, top cell boundary 20 x 10 um
UNIT = db.DBox(0, 0, 3, 4)
BOUNDARY = db.DBox(0, 0, 20, 10)


def write_gds(path, instances=True, names=("XA", "XB")):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(189, 4)).insert(BOUNDARY)
    top.shapes(layout.layer(1, 0)).insert(db.DBox(1, 1, 19, 2))
    if instances:
        unit = layout.create_cell("unit")
        unit.shapes(layout.layer(8, 0)).insert(UNIT)
        for name, x in zip(names, (2.0, 10.0)):
            instance = top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 3.0)))
            instance.set_property(61, name)
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 4 and cells[1].isdigit():
            rows[cells[0]] = (int(cells[1]), float(cells[2]), float(cells[3]))
    return rows


@pytest.fixture
def tiny(tmp_path):
    path = write_gds(tmp_path / "tiny.gds")
    print(f"wrote {path}", flush=True)
    return path


def test_instances_and_names_are_read(tiny):
    layout, cell = picture.load(str(tiny))
    found = picture.placements(cell)
    assert cell.name == "top"
    assert [(placement.cell, placement.name) for placement in found] == [("unit", "XA"), ("unit", "XB")]
    assert found[1].box == db.DBox(10, 3, 13, 7)


def test_picture_and_area_table(tiny, tmp_path, capsys):
    png = tmp_path / "tiny.png"
    print(f"rendering {png}", flush=True)
    assert picture.main([str(tiny), str(png), "--width", "400", "--require-instances"]) == 0
    output = capsys.readouterr()
    print(output.out)

    width, height = png_size(png)
    assert width == 400
    assert 0 < height < 1000

    rows = table_rows(output.out)
    assert rows["unit"] == (2, pytest.approx(12.0), pytest.approx(24.0))
    assert rows["top (prBoundary)"] == (1, pytest.approx(200.0), pytest.approx(200.0))


def test_bounding_box_stands_in_for_a_missing_boundary(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 5, 2))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    assert picture.main([str(path), str(tmp_path / "bare.png"), "--width", "300"]) == 0
    assert table_rows(capsys.readouterr().out)["bare (bounding box)"][1] == pytest.approx(10.0)


def test_module_runs_from_the_command_line(tiny, tmp_path):
    png = tmp_path / "command.png"
    result = subprocess.run([sys.executable, "-m", "wintab.views.picture", str(tiny), str(png),
                             "--cell", "top", "--width", "320"], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0
    assert png_size(png)[0] == 320
    assert "| unit | 2 | 12 | 24 |" in result.stdout


def failure(arguments, capsys):
    capsys.readouterr()
    code = picture.main(arguments)
    message = capsys.readouterr().err
    print(message)
    assert code != 0
    return message


def test_missing_gds_fails(tmp_path, capsys):
    message = failure([str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")], capsys)
    assert "no GDS file" in message
    assert not (tmp_path / "absent.png").exists()


def test_missing_cell_fails(tiny, tmp_path, capsys):
    message = failure([str(tiny), str(tmp_path / "cell.png"), "--cell", "opamp_oa1"], capsys)
    assert "no cell named opamp_oa1" in message


def test_garbled_gds_fails(tiny, tmp_path, capsys):
    for name, data in (("noise.gds", bytes(range(256)) * 8), ("cut.gds", tiny.read_bytes()[:150])):
        path = tmp_path / name
        path.write_bytes(data)
        message = failure([str(path), str(tmp_path / "garbled.png")], capsys)
        assert "cannot read" in message


def test_cell_without_instances_fails_when_they_are_required(tmp_path, capsys):
    path = write_gds(tmp_path / "empty.gds", instances=False)
    message = failure([str(path), str(tmp_path / "empty.png"), "--require-instances"], capsys)
    assert "places no instances" in message
    assert picture.main([str(path), str(tmp_path / "empty.png"), "--width", "300"]) == 0
