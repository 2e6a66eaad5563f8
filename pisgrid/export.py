# GDS export of laygo2 designs through klayout.db

import os
import sys

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance
from laygo2.util.transform import Mt

from pisgrid.tech import load_layermap, on_grid


class ExportError(ValueError):
    pass


def _layer(layout, layermap, layer, cache):
    name, purpose = layer[0], layer[1]
    try:
        number, datatype = layermap[name][purpose]
    except KeyError:
        raise ExportError(f"layer {name}/{purpose} is not in the SG13G2 layer map") from None
    key = (number, datatype)
    if key not in cache:
        cache[key] = layout.layer(number, datatype)
    return cache[key]


def _box(xy, offset, transform):
    points = np.asarray(xy, dtype=int)
    points = offset + points @ Mt(transform).T
    x0, y0 = points.min(axis=0)
    x1, y1 = points.max(axis=0)
    for value in (x0, y0, x1, y1):
        if not on_grid(value):
            raise ExportError(f"shape corner {value} nm is off the 5 nm grid")
    if x1 <= x0 or y1 <= y0:
        raise ExportError(f"empty shape {points.tolist()}")
    return kdb.Box(int(x0), int(y0), int(x1), int(y1))


def _emit(cell, layout, layermap, cache, obj, offset=np.array([0, 0]), transform="R0"):
    if isinstance(obj, Rect):
        xy = np.sort(np.asarray(obj.xy), axis=0)
        xy = xy + np.array([[-obj.hextension, -obj.vextension], [obj.hextension, obj.vextension]])
        cell.shapes(_layer(layout, layermap, obj.layer, cache)).insert(_box(xy, offset, transform))
    elif isinstance(obj, Pin):
        box = _box(obj.xy, offset, transform)
        layer = _layer(layout, layermap, [obj.layer[0], "pin"], cache)
        cell.shapes(layer).insert(box)
        cell.shapes(layer).insert(kdb.Text(obj.netname, kdb.Trans(box.center().x, box.center().y)))
    elif isinstance(obj, Text):
        x, y = offset + np.asarray(obj.xy, dtype=int) @ Mt(transform).T
        cell.shapes(_layer(layout, layermap, obj.layer, cache)).insert(kdb.Text(obj.text, kdb.Trans(int(x), int(y))))
    elif isinstance(obj, VirtualInstance):
        shape = obj.shape if obj.shape is not None else np.array([1, 1])
        for col in range(int(shape[0])):
            for row in range(int(shape[1])):
                origin = np.asarray(obj.xy, dtype=int)
                if obj.shape is not None:
                    origin = origin + np.array([col, row]) * np.asarray(obj.pitch, dtype=int)
                base = offset + origin @ Mt(transform).T
                for element in obj.native_elements.values():
                    _emit(cell, layout, layermap, cache, element, base, _combine(transform, obj.transform))
    else:
        raise ExportError(f"cannot export {type(obj).__name__}")


def _combine(outer, inner):
    from laygo2.util.transform import combine
    return combine(inner, outer)


def export_gds(design, path, layermap=None):
    layermap = layermap or load_layermap()
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(design.cellname)
    cache = {}
    for _, obj in design.items():
        _emit(cell, layout, layermap, cache, obj)
    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    layout.write(path)
    return layout


def write_cell(module, build, argv=None, sizes=None):
    """Command line of a layout generator: build the cell and write it to the GDS path in argv.

    With sizes, the first argument names one of them and the cell is built as build(name, **sizes[name]).
    """
    argv = sys.argv[1:] if argv is None else argv
    words = [] if sizes is None else ["{" + ",".join(sizes) + "}"]
    if len(argv) != len(words) + 1 or (sizes is not None and argv[0] not in sizes):
        print(" ".join(["usage: python -m", module, *words, "OUT.gds"]), file=sys.stderr)
        return 2
    design = build() if sizes is None else build(argv[0], **sizes[argv[0]])
    export_gds(design, argv[-1])
    print(f"wrote {design.cellname} to {argv[-1]}")
    return 0
