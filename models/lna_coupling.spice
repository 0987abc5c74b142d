* written by aalna views from design/lna.sizes.toml, the coil outlines of layout/coils.py and the
* leads of layout/lna_tin.py
* M 5.02 pH is the filament mutual inductance of the drawn centre lines of Lb and Le,
* each walked from pin p to pin m, so its sign follows the winding.
* geometric k 0.0348 = M / sqrt(Lself_b Lself_e), with the Greenhouse self inductance
* of each centre line (Lb 520.3 pH, Le 39.9 pH)
* model K 0.0310 = M / sqrt((Lb + lead_b)(Le + lead_e)), with Lb 508.2 pH and Le 49.6 pH by the
* modified Wheeler formula and lead_b 3.37 pH and lead_e 1.62 pH extracted from lna_tin as drawn
* The schematic and the extracted netlist both carry the leads, so both simulate M.
* The K lines of lna_itx follow the same rule from layout/lna_itx.py, one for every pair of its coils.
* The cwind lines are the TopMetal2 capacitance between coils of the drawn cells, half at each pair of
* facing ends, by the gap formula of aalna/extract.py. The cells' own extractions hold it too, so only
* the schematic takes these lines (python -m aalna.lna_cells drops them for the cells view).
* Only the whole-LNA testbenches use these lines, with the LNA as xdut.
klb_le l.xdut.xlb.l1 l.xdut.xle.l1 0.0310
k_l1_l2 l.xdut.xl1.l1 l.xdut.xl2.l1 -0.4074
k_l1_l3 l.xdut.xl1.l1 l.xdut.xl3.l1 -0.3451
k_l1_lt l.xdut.xl1.l1 l.xdut.xlt.l1 -0.0108
k_l2_l3 l.xdut.xl2.l1 l.xdut.xl3.l1 0.2412
k_l2_lt l.xdut.xl2.l1 l.xdut.xlt.l1 0.0203
k_l3_lt l.xdut.xl3.l1 l.xdut.xlt.l1 0.0065
cwind_le_lb_0 0 xdut.rfin 7.429e-16
cwind_le_lb_1 xdut.emit xdut.base 7.429e-16
cwind_l3_l1_0 xdut.n3 vdd 3.66e-15
cwind_l3_l1_1 0 xdut.out1 3.66e-15
cwind_l1_l2_0 vdd xdut.cold 7.45e-15
cwind_l1_l2_1 xdut.out1 xdut.base2 7.45e-15
