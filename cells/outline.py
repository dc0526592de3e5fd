# ----------------------------------------------------------------------------
# outline.py : every layer of a built cell inside its outline
# ----------------------------------------------------------------------------

# klayout -b -r cells/outline.py -rd gds="build/gds/A.gds build/gds/B.gds"
# The outline is the abutment box that the generator sets, which Magic
# writes as one box on the boundary layer.

import os
import sys

import pya

STEP_UM = 0.46
BOUNDARY = (235, 4)


def boundary(layout, top):
    """The outline box, or an error text."""
    index = layout.find_layer(*BOUNDARY)
    if index is None:
        return None, "no outline box on layer 235/4"
    shapes = list(top.shapes(index).each())
    if len(shapes) != 1 or not shapes[0].is_box():
        return None, f"layer 235/4 must hold exactly one box, found {len(shapes)} shapes"
    return shapes[0].box, ""


def outline(path):
    """Returns the lines to print and the number of faults of one file."""
    name = os.path.splitext(os.path.basename(path))[0]
    if not os.path.isfile(path):
        return [f"outline: {path}: no such file"], 1
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"outline: {path}: not a readable GDS ({str(error).splitlines()[0]})"], 1
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        found = " ".join(cell.name for cell in tops) or "none"
        return [f"outline: {path}: the top cell must be {name} alone, found {found}"], 1
    top = tops[0]
    box, problem = boundary(layout, top)
    if box is None:
        return [f"outline: {name}: {problem}"], 1

    dbu = layout.dbu
    step = round(STEP_UM / dbu)
    if abs(STEP_UM / dbu - step) > 1e-6:
        return [f"outline: {path}: a database unit of {dbu} um does not divide {STEP_UM} um"], 1

    lines = []
    if box.left != 0 or box.bottom != 0:
        lines.append(f"outline: {name}: the outline starts at {box.left * dbu:.3f} {box.bottom * dbu:.3f}, not at the origin")
    for side, size in (("width", box.width()), ("height", box.height())):
        if size % step:
            lines.append(f"outline: {name}: {side} {size * dbu:.3f} um is not a whole number of {STEP_UM} um steps")

    # Every other layer inside the outline, on all four sides
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.bbox_per_layer(index)
        if (info.layer, info.datatype) == BOUNDARY or shapes.empty():
            continue
        layer = f"{info.layer}/{info.datatype}"
        for past, where in ((box.left - shapes.left, "left of"),
                            (shapes.right - box.right, "right of"),
                            (box.bottom - shapes.bottom, "below"),
                            (shapes.top - box.top, "above")):
            if past > 0:
                lines.append(f"outline: {name}: layer {layer} reaches {past * dbu:.3f} um {where} the outline")
    if lines:
        return lines, len(lines)

    width = box.width() * dbu
    height = box.height() * dbu
    return [f"outline: {name}: {width:.2f} um x {height:.2f} um, {width * height:.2f} um2"], 0


paths = globals().get("gds", "").split()
if not paths:
    print("outline: no GDS given (klayout -b -r cells/outline.py -rd gds=PATH)")
    sys.exit(2)
faults = 0
for path in paths:
    lines, count = outline(path)
    print("\n".join(lines))
    faults += count
sys.exit(1 if faults else 0)
