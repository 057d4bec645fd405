# ==============================================================================
# layout_tables.py  layout scripts and cell files for the layout tests
# ==============================================================================

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def script(cell):
    """The layout script of a cell, loaded as a module."""
    spec = importlib.util.spec_from_file_location(cell + "_layout", ROOT / "layout" / (cell + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic(cell):
    """Instances of a cell file as name: (nodes, model, parameters)."""
    instances = {}
    for line in (ROOT / "cells" / cell).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        parameters = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        instances[words[0]] = (nodes[:-1], nodes[-1], parameters)
    return instances


def port_labels(canvas, layer="met3lbl"):
    """Text labels of a drawn cell on one layer."""
    index = canvas.index[layer]
    return set(shape.text_string for shape in canvas.top.shapes(index).each() if shape.is_text())


def assert_table_mirrors(devices, cell, others=()):
    """A layout script's device table holds the cell file's MOS, with their nets and sizes.

    others names the cell file's remaining instances, which the caller checks.
    """
    import pytest

    instances = schematic(cell)
    assert set(instances) == set(devices) | set(others)
    for name, (model, drain, gate, source, bulk, width, length) in devices.items():
        nodes, card, parameters = instances[name]
        assert nodes == [drain, gate, source, bulk], name
        assert card == "sky130_fd_pr__" + model, name
        assert float(parameters["w"]) == pytest.approx(width), name
        assert float(parameters["l"]) == pytest.approx(length), name


def drawn_widths(rows):
    """Total finger width of every device drawn in placed rows, dummies left out."""
    drawn = {}
    for row in rows:
        for finger in row["fingers"]:
            if finger["name"] is not None:
                drawn[finger["name"]] = drawn.get(finger["name"], 0) + finger["w"]
    return drawn
