* written by aalna views from design/lna.sizes.toml and the coil outlines of layout/coils.py
* Lb 251.2 pH and Le 198.8 pH by the modified Wheeler formula, k from the filament
* mutual inductance of their drawn centre lines, each walked from pin p to pin m, so its sign follows
* the winding. Only the whole-LNA testbenches include this file, with the LNA as xdut.
klb_le l.xdut.xlb.l1 l.xdut.xle.l1 -0.4487
