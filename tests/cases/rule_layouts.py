"""Small GDS files with known answers for layout/rules.py, written at test time."""

import klayout.db as kdb

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def write(path, boxes):
    """boxes: (layer name, x1, y1, x2, y2) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in boxes:
        index = layout.layer(*LAYERS[name])
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x=0.0, y=0.0):
    """A 1 um p+ substrate tie with one contact, lower left corner at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus_at(path, distance):
    """An N+ square whose farthest part lies `distance` um to the right of the tie."""
    return write(path, tie() + [("Activ", distance, 0, distance + 1, 1)])


def long_nplus(path, length):
    """An N+ strip starting next to the tie and running `length` um to its right."""
    return write(path, tie() + [("Activ", 1.5, 0, 1.5 + length, 1)])


def nplus_in_nwell(path):
    """N+ 30 um from the tie, inside an NWell: an n-tap, which the rule leaves alone."""
    return write(path, tie() + [("Activ", 30, 0, 31, 1), ("NWell", 29, -1, 32, 2)])


def no_tie(path):
    return write(path, [("Activ", 0, 0, 1, 1)])


def beside_line(path, layer, width, space, run, neighbour=0.5):
    """A line `width` wide and `run` long, and a neighbour `space` away along the same run."""
    boxes = [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + neighbour)]
    return write(path, boxes)
