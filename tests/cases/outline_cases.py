# ----------------------------------------------------------------------------
# outline_cases.py : small GDS files for the outline check
# ----------------------------------------------------------------------------

# klayout -b -r tests/cases/outline_cases.py -rd out=FOLDER

import os

import pya


def write(name, boxes, top=None, extra=None):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top or name)
    for (layer, datatype), box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(pya.DBox(*box))
    if extra:
        layout.create_cell(extra).shapes(layout.layer(65, 20)).insert(pya.DBox(0, 0, 0.46, 0.46))
    layout.write(os.path.join(out, name + ".gds"))


# Outline of 1.38 um by 0.92 um, three and two steps of 0.46 um
bound = (235, 4)
diff = (65, 20)
inside = [(bound, (0, 0, 1.38, 0.92)), (diff, (0, 0, 1.38, 0.92))]
write("exact",     inside)
write("below",     inside + [((94, 20), (0.1, -0.005, 0.5, 0.2))])
write("left",      inside + [((64, 20), (-0.18, 0.1, 0.5, 0.5))])
write("right",     inside + [((94, 20), (1.0, 0.1, 1.385, 0.5))])
write("above",     inside + [((68, 20), (0.2, 0.5, 0.6, 0.925))])
write("wide",      [(bound, (0, 0, 1.385, 0.92)), (diff, (0, 0, 1.38, 0.92))])
write("short",     [(bound, (0, 0, 1.38, 0.915)), (diff, (0, 0, 1.38, 0.915))])
write("moved",     [(bound, (0.46, 0, 1.84, 0.92)), (diff, (0.46, 0, 1.84, 0.92))])
write("unbounded", [(diff, (0, 0, 1.38, 0.92))])
write("twice",     inside + [(bound, (0, 0, 0.46, 0.46))])
write("two",       inside, extra="spare")
write("misnamed",  inside, top="other")
write("empty",     [])
