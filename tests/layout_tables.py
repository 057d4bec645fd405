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
