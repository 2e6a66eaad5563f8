# ntap guard ring deleted
#
# Deliberate test damage: removes the array's ntap ring (tap diffusion in NWell without pSD) from
# a copy of a built layout, so that the layout check must find no ntap ring around the array.

import sys

from damage import delete_ring, find_array, open_layout, save

layout, top = open_layout(sys.argv)
array = find_array(layout, top)
delete_ring(layout, top, array.ring, "ntap ring")
save(layout, sys.argv)
