* written by aalna views from design/lna.sizes.toml, the coil outlines of layout/coils.py and the
* leads of lna_stage1 as layout/lna_stage1.py draws it
* M -1.67 pH is the filament mutual inductance of the drawn centre lines of Lb and Le,
* each walked from pin p to pin m, so its sign follows the winding.
* geometric k -0.0127 = M / sqrt(Lself_b Lself_e), with the Greenhouse self inductance
* of each centre line (Lb 478.6 pH, Le 36.1 pH)
* model K -0.0090 = M / sqrt((Lb + lead_b)(Le + lead_e)), with Lb 479.0 pH and Le 44.4 pH by the
* modified Wheeler formula and lead_b 70.65 pH and lead_e 17.61 pH extracted from the unit as drawn
* The schematic and the extracted netlist both carry the leads, so both simulate M.
* The K lines of lna_itx follow the same rule from layout/lna_itx.py, one for every pair of its coils.
* The cwind lines are the TopMetal2 capacitance between coils of the drawn cells, half at each pair of
* facing ends, by the gap formula of aalna/extract.py. The cells' own extractions hold it too, so only
* the schematic takes these lines (python -m aalna.lna_cells drops them for the cells view).
* Only the whole-LNA testbenches use these lines, with the LNA as xdut.
klb_le l.xdut.xstage1.xlb.l1 l.xdut.xstage1.xle.l1 -0.0090
k_l1_l2 l.xdut.xl1.l1 l.xdut.xl2.l1 -0.4074
k_l1_l3 l.xdut.xl1.l1 l.xdut.xl3.l1 -0.3429
k_l1_lt l.xdut.xl1.l1 l.xdut.xlt.l1 -0.0108
k_l2_l3 l.xdut.xl2.l1 l.xdut.xl3.l1 0.2397
k_l2_lt l.xdut.xl2.l1 l.xdut.xlt.l1 0.0202
k_l3_lt l.xdut.xl3.l1 l.xdut.xlt.l1 0.0065
cwind_l3_l1_0 xdut.n3 vdd 3.66e-15
cwind_l3_l1_1 0 xdut.out1 3.66e-15
cwind_l1_l2_0 vdd xdut.cold 7.45e-15
cwind_l1_l2_1 xdut.out1 xdut.base2 7.45e-15
