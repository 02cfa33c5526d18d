# Elements of a drawn array

import re
from dataclasses import dataclass

import klayout.db as db

from tamdac.layout.check import UnreadableLayout, read

UNIT = "dac_unit"
METAL4 = (50, 0)
METAL4_LABEL = (50, 25)
VIA3 = (49, 0)
MIM = (36, 0)
TOPMETAL1_LABEL = (126, 25)
PR_BOUNDARY = (189, 4)
PLATES = ("topp", "topn")
LANE_LABEL = re.compile(r"d\[(\d+)\]")


class ElementError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    element: int
    x: float
    y: float
    rotation: int


def open_layout(path_or_layout):
    """The layout itself, or the layout read from a GDS file."""
    if isinstance(path_or_layout, db.Layout):
        return path_or_layout
    try:
        return read(path_or_layout)
    except UnreadableLayout as error:
        raise ElementError(str(error)) from None


def top_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise ElementError(f"no cell named {name}")
    return cell


def layer_of(layout, spec):
    index = layout.find_layer(*spec)
    return layout.layer(*spec) if index is None else index


def where(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


def unit_box(layout, instance):
    """The instance's prBoundary box in the top cell, or its bounding box if the unit has none."""
    boundary = db.Box()
    for shape in instance.cell.shapes(layer_of(layout, PR_BOUNDARY)).each():
        boundary += shape.bbox()
    if boundary.empty():
        return instance.bbox()
    return boundary.transformed(instance.cplx_trans)


def unit_elements(path_or_layout, name):
    """Element of every dac_unit instance of array name, found by following each d[k] lane.

    Each label d[k] on the Metal4 label layer of the top cell leads to the merged Metal4 of the
    top cell under it, that Metal4 to the Via3 of the top cell on it, and that Via3 to the one
    dac_unit instance whose box holds it. Returns {k: Element} with the instance's centre in um
    and its rotation in degrees; raises ElementError that lists every broken or doubled lane.
    """
    layout = open_layout(path_or_layout)
    top = top_cell(layout, name)
    problems = []

    # collect the lane labels
    labels = []
    for shape in top.shapes(layer_of(layout, METAL4_LABEL)).each():
        if not shape.is_text():
            continue
        match = LANE_LABEL.fullmatch(shape.text_string)
        if match:
            labels.append((int(match.group(1)), shape.text_string, db.Point(shape.text.x, shape.text.y)))

    # collect the units
    units = [instance for instance in top.each_inst() if instance.cell.name == UNIT]
    if not units:
        raise ElementError(f"{name} has no {UNIT} instance")
    if any(instance.is_regular_array() for instance in units):
        raise ElementError(f"{name} holds {UNIT} as an array instance; single instances are expected")
    boxes = [unit_box(layout, instance) for instance in units]

    # merge the top cell's own Metal4, so that touching shapes count as one wire
    metal = db.Region(top.shapes(layer_of(layout, METAL4))).merged()
    vias = db.Region(top.shapes(layer_of(layout, VIA3)))

    # follow each label to its unit
    reached = {}
    for element, text, point in labels:
        spot = db.Region(db.Box(point, point).enlarged(1))
        wires = metal.interacting(spot)
        if wires.is_empty():
            problems.append(f"label {text} at {where(layout, point)} is on no Metal4 of {name}")
            continue
        landed = vias.interacting(wires)
        if landed.is_empty():
            problems.append(f"label {text} at {where(layout, point)}: its Metal4 has no Via3, so it reaches no unit")
            continue
        holders = set()
        for via in landed.each():
            holders |= {number for number, box in enumerate(boxes) if box.contains(via.bbox().p1)
                        and box.contains(via.bbox().p2)}
        if not holders:
            problems.append(f"label {text} at {where(layout, point)}: its Via3 lies in no {UNIT}")
            continue
        if len(holders) > 1:
            problems.append(f"label {text} at {where(layout, point)} reaches {len(holders)} {UNIT} instances")
            continue
        reached.setdefault(holders.pop(), []).append((element, text))

    # check that each unit has one label
    for number, box in enumerate(boxes):
        texts = [text for _, text in reached.get(number, [])]
        if not texts:
            problems.append(f"{UNIT} at {where(layout, box.center())} is reached by no label")
        elif len(texts) > 1:
            problems.append(f"{UNIT} at {where(layout, box.center())} is reached by {len(texts)} labels "
                            f"({', '.join(sorted(texts))})")

    # check that each element is labelled once
    count = len(units)
    numbers = [element for element, _, _ in labels]
    doubled = sorted({element for element in numbers if numbers.count(element) > 1})
    missing = sorted(set(range(count)) - set(numbers))
    outside = sorted({element for element in numbers if element >= count})
    if doubled:
        problems.append("element " + ", ".join(map(str, doubled)) + " labelled more than once")
    if missing:
        problems.append("element " + ", ".join(map(str, missing)) + " has no label")
    if outside:
        problems.append("element " + ", ".join(map(str, outside)) + f" is outside 0 to {count - 1}")
    if problems:
        raise ElementError(f"{name}: " + "; ".join(problems))

    # report each element's unit
    found = {}
    for number, pairs in reached.items():
        (element, _), = pairs
        centre = boxes[number].center()
        trans = units[number].dcplx_trans
        found[element] = Element(element, centre.x * layout.dbu, centre.y * layout.dbu,
                                 round(trans.angle) % 360)
    return dict(sorted(found.items()))


def plate_centres(path_or_layout, name):
    """Centres in um of the MIM capacitors whose top plates are labelled topp and topn below the top cell.

    The labels of the top cell itself name the buses, not plates, so only the sub-cells' labels count.
    Each label must sit on one MIM shape, and each MIM shape must carry at most one label.
    """
    layout = open_layout(path_or_layout)
    top = top_cell(layout, name)
    problems = []

    # flatten the MIM shapes into the top cell
    mims = list(db.Region(top.begin_shapes_rec(layer_of(layout, MIM))).merged().each())

    # find the plate labels below the top cell
    iterator = top.begin_shapes_rec(layer_of(layout, TOPMETAL1_LABEL))
    iterator.min_depth = 1
    labelled = {}
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text() and shape.text_string in PLATES:
            point = iterator.trans() * db.Point(shape.text.x, shape.text.y)
            holders = [number for number, mim in enumerate(mims) if mim.inside(point)]
            if len(holders) != 1:
                problems.append(f"label {shape.text_string} at {where(layout, point)} is on "
                                f"{len(holders)} MIM shapes, not one")
            else:
                labelled.setdefault(holders[0], []).append(shape.text_string)
        iterator.next()

    # keep one net for each capacitor
    centres = {net: [] for net in PLATES}
    for number, nets in sorted(labelled.items()):
        centre = mims[number].bbox().center()
        if len(nets) > 1:
            problems.append(f"MIM at {where(layout, centre)} carries {len(nets)} labels ({', '.join(sorted(nets))})")
            continue
        centres[nets[0]].append((centre.x * layout.dbu, centre.y * layout.dbu))
    for net, points in centres.items():
        if not points:
            problems.append(f"no MIM top plate labelled {net}")
    if problems:
        raise ElementError(f"{name}: " + "; ".join(problems))
    return centres
