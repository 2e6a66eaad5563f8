# Layout pictures

The pictures in this folder are drawn by `make pictures`, which runs `python -m pisgrid.pictures docs/img build/gds/*.gds` on the layouts that `make build` writes. Each cell is drawn whole, with every level of its hierarchy, about 1000 pixels wide and in the colours of the kit's KLayout layer properties. The PNGs are committed so that the user guide can show them, so you must run `make pictures` again and commit the result whenever a layout changes.
