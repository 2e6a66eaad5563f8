# Dummy column deleted
#
# Deliberate test damage: removes the leftmost column of dummy segments from the array in a copy
# of a built layout, so that the units next to it lose their dummies and the layout check must fail.

import sys

import klayout.db as db

from damage import ACTIV, CONT, GATPOLY, METAL1, delete_inside, find_array, open_layout, save

layout, top = open_layout(sys.argv)

# find the leftmost column of the array's segments
array = find_array(layout, top)
boxes = array.segments
left = min(box.left for box in boxes)
column = [box for box in boxes if box.left == left]

# delete every device shape of that column, up to half the gap to the next one
right = min(box.left for box in boxes if box.left > left)
margin = (right - max(box.right for box in column)) // 2
span = db.Region(db.Box(left - margin, min(box.bottom for box in column) - 2 * margin,
                        max(box.right for box in column) + margin, max(box.top for box in column) + 2 * margin))
span &= db.Region(array.well.bbox())
counts = {name: delete_inside(layout, top, layer, span)
          for name, layer in [("Activ", ACTIV), ("GatPoly", GATPOLY), ("Cont", CONT), ("Metal1", METAL1)]}
print(f"deleted a column of {len(column)} dummies at x = {left} dbu: "
      + ", ".join(f"{count} {name}" for name, count in counts.items()))
save(layout, sys.argv)
