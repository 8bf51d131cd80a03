# LEF abstract of a drawn cell

OBSTRUCTION_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def write_lef(drawing, pins, directions, path):
    """pins: port -> (layer, (x1, y1, x2, y2)); directions: port -> LEF direction."""
    box = drawing.cell.dbbox()
    if box.left < 0 or box.bottom < 0:
        raise ValueError(f"{drawing.name}: layout extends below the origin ({box})")
    boundary = _boundary(drawing) or box
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {drawing.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {drawing.name} 0 0 ;",
        f"  SIZE {boundary.right:.3f} BY {boundary.top:.3f} ;",
    ]
    for port, (layer, (x1, y1, x2, y2)) in pins.items():
        use = {"vdd": "POWER", "vss": "GROUND"}.get(port, "SIGNAL")
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {directions[port]} ;",
            f"    USE {use} ;",
            "    PORT",
            f"      LAYER {layer} ;",
            f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;",
            "    END",
            f"  END {port}",
        ]
    lines.append("  OBS")
    for layer in OBSTRUCTION_LAYERS:
        extent = _extent(drawing, layer)
        if extent is None:
            continue
        lines += [f"    LAYER {layer} ;",
                  f"      RECT {extent.left:.3f} {extent.bottom:.3f} {extent.right:.3f} {extent.top:.3f} ;"]
    lines += ["  END", f"END {drawing.name}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def _extent(drawing, layer):
    import klayout.db as db
    number, datatype = {
        "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
        "Metal5": (67, 0), "TopMetal1": (126, 0)}[layer]
    index = drawing.layout.find_layer(db.LayerInfo(number, datatype))
    if index is None:
        return None
    box = drawing.cell.dbbox_per_layer(index)
    return None if box.empty() else box


def _boundary(drawing):
    return _extent_of(drawing, 189, 4)


def _extent_of(drawing, number, datatype):
    import klayout.db as db
    index = drawing.layout.find_layer(db.LayerInfo(number, datatype))
    if index is None:
        return None
    box = drawing.cell.dbbox_per_layer(index)
    return None if box.empty() else box
