# ptap guard ring deleted
#
# Deliberate test damage: removes the ptap ring (tap diffusion under pSD outside NWell) around the
# array's NWell from a copy of a built layout, so that the layout check must find no ptap ring there.

import sys

from damage import delete_ring, find_array, open_layout, ptap_ring, save

layout, top = open_layout(sys.argv)
array = find_array(layout, top)
delete_ring(layout, top, ptap_ring(layout, top, array), "ptap ring")
save(layout, sys.argv)
