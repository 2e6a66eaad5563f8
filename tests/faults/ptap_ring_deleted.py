# ptap guard ring deleted
#
# Deliberate test damage: removes the ptap ring (tap diffusion under pSD outside NWell) from a
# copy of the built array, so that the layout check must find no ptap ring.

import sys

from damage import ACTIV, GATPOLY, NWELL, PSD, delete_ring, open_layout, region, save

layout, top = open_layout(sys.argv)
activ = region(layout, top, ACTIV)
taps = activ.not_interacting(region(layout, top, GATPOLY)).inside(region(layout, top, PSD))
ring = taps.outside(region(layout, top, NWELL))
delete_ring(layout, top, ring, "ptap ring")
save(layout, sys.argv)
