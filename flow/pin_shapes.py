# Routed GDS with its pins on metal

import re
import sys

import klayout.db as db

METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
PIN = 16
DRAWING = 20


def add_pin_metal(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{source} has {len(tops)} top cells, expected one")
    top = tops[0]

    # Copy every pin shape of the top cell onto its metal
    # The flow writes pins on the pin purpose only, which Magic reads as no metal,
    # so each signal port would extract as a net of its own.
    added = {}
    for number, name in METALS.items():
        pin = layout.find_layer(number, PIN)
        if pin is None:
            continue
        drawing = layout.layer(number, DRAWING)
        for shape in top.shapes(pin).each():
            if shape.is_text():
                continue
            top.shapes(drawing).insert(shape)
            added[name] = added.get(name, 0) + 1
    if not added:
        raise ValueError(f"{source} has no pin shape on any metal of cell {top.name}")

    # Name the bus pins as the bench netlist does (word[0] becomes word_0)
    renamed = 0
    for index in layout.layer_indexes():
        if layout.get_info(index).layer not in METALS:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            name = re.sub(r"\[([0-9]+)\]$", r"_\1", shape.text_string)
            if name != shape.text_string:
                shape.text_string = name
                renamed += 1

    layout.write(target)
    return top.name, added, renamed


def main(arguments):
    if len(arguments) != 2:
        print("usage: pin_shapes.py ROUTED.gds OUTPUT.gds", file=sys.stderr)
        return 2
    try:
        cell, added, renamed = add_pin_metal(*arguments)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"pin_shapes: FAIL: {error}", file=sys.stderr)
        return 1
    counts = ", ".join(f"{count} on {name}" for name, count in added.items())
    print(f"pin_shapes: wrote {arguments[1]}, cell {cell}, pin shapes added {counts},"
          f" {renamed} bus labels renamed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
