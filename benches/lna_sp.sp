sp bench, written by aalna views from templates/lna_sp.sp.j2, design/lna.sizes.toml and specs/lna.toml
* The whole LNA between 50 ohm ports from 0.1 to 60 GHz. The LNA holds its own DC blocks and the rppd paths
* to ground at both pads, so the ports connect straight to in and out. The K lines couple the coils that
* the lna schematic places flat, and the cwind lines hold the capacitance between them. S-parameters up to 1 GHz, 50 points a decade, go to lna_sp_low.raw,
* and those from 1 GHz in 0.1 GHz steps to lna_sp.raw. The post script joins both.

vdd vdd 0 {vdd}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut p1 p2 vdd 0 lna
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

.control
set num_threads=1
sp dec 50 0.1e9 1e9
write lna_sp_low.raw s_1_1 s_2_1 s_1_2 s_2_2
sp lin 591 1e9 60e9
write lna_sp.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
