stage1 sp bench, written by aalna views from templates/stage1_sp.sp.j2, design/lna.sizes.toml and specs/lna.toml
* Stage 1 of the LNA, the unit lna_stage1: port 1 drives its input port (CIN, RIN and Lb) through a DC block,
* Le degenerates Q1, and port 2 takes the collector through a DC block, with a choke to vdd. The K line couples Lb and Le of the
* transformer. S-parameters over the band go to stage1_sp.raw, which the post script reads.

vdd vdd 0 {vdd}
lchoke vdd out 10n

iref vdd ref 0.30625m
xqr ref rbase 0 0 npn13G2 Nx=1
xrr vbias rbase 0 rppd w=0.5e-6 l=61.687e-6 b=0 m=1
ebuf vbias 0 ref 0 1

rcas vdd vcas 470
xqc1 vcas vcas stack 0 npn13G2 Nx=1
xqc2 stack stack 0 0 npn13G2 Nx=1

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 rfin 10p
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 p2 out 10p

xdut rfin out vcas vbias 0 lna_stage1
ktin l.xdut.xlb.l1 l.xdut.xle.l1 -0.0090

.control
set num_threads=1
sp lin 36 17.7e9 21.2e9
write stage1_sp.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
