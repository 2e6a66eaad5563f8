# Layout pictures

The pictures in this folder are drawn by `make pictures`, which runs `.venv/bin/python -m pisgrid.pictures docs/img build/gds/*.gds` on the layouts that `make build` writes. Each cell is drawn whole, with every level of its hierarchy, about 1000 pixels wide and in the colours of the kit's KLayout layer properties. The PNGs are committed so that the user guide can show them, so you must run `make pictures` again and commit the result whenever a layout changes.

`make pictures` at commit d7d6995 on 2026-12-23 drew every picture again and none of them changed, so each shows the layout of that commit.

| Picture | Committed at |
|---|---|
| dac_unit.png | b8de803 |
| dac_slice.png | a1d1cc1 |
| dac_array.png, dac_bias.png, dac8.png | 4da9c92 |
| unit_array_4x4.png | 6651ee3 |
