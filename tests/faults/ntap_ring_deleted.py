# ntap guard ring deleted
#
# Deliberate test damage: removes the ntap ring (tap diffusion in NWell without pSD) from a copy
# of the built array, so that the layout check must find no ntap ring.

import sys

from damage import ACTIV, GATPOLY, NWELL, PSD, delete_ring, open_layout, region, save

layout, top = open_layout(sys.argv)
activ = region(layout, top, ACTIV)
taps = activ.not_interacting(region(layout, top, GATPOLY)).not_interacting(region(layout, top, PSD))
ring = taps.inside(region(layout, top, NWELL))
delete_ring(layout, top, ring, "ntap ring")
save(layout, sys.argv)
