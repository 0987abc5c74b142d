twostage sp bench, written by aalna views from templates/twostage_sp.sp.j2, design/lna.sizes.toml and specs/lna.toml
* Stage 1 (the unit lna_stage1), the interstage lna_itx with its notch and the stage-2 emitter tank, and
* stage 2 (lna_q2core). L1 of lna_itx feeds the stage-1 collector from vdd. Port 2 takes the stage-2
* collector through a DC block, with a choke to vdd. Both cascode bases share one stack. The K lines couple
* the coils of each transformer. S-parameters from 10e9 to 40e9 Hz go to twostage_sp.raw.

vdd vdd 0 {vdd}
lchoke vdd out2 10n

iref vdd ref 0.30625m
xqr ref rbase 0 0 npn13G2 Nx=1
xrr vbias rbase 0 rppd w=0.5e-6 l=61.687e-6 b=0 m=1
ebuf vbias 0 ref 0 1

iref2 vdd ref2 0.725m
xqr2 ref2 rbase2 0 0 npn13G2 Nx=1
xrr2 vbias2 rbase2 0 rppd w=0.5e-6 l=15.217e-6 b=0 m=1
ebuf2 vbias2 0 ref2 0 1

rcas vdd vcas 470
xqc1 vcas vcas stack 0 npn13G2 Nx=1
xqc2 stack stack 0 0 npn13G2 Nx=1


vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 rfin 10p
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 p2 out2 10p

xstage1 rfin out1 vcas vbias 0 lna_stage1
xitx out1 vdd base2 emit2 0 lna_itx
xcore2 base2 emit2 out2 vcas vbias2 0 lna_q2core
ktin l.xstage1.xlb.l1 l.xstage1.xle.l1 -0.0090
k_l1_l2 l.xitx.xl1.l1 l.xitx.xl2.l1 -0.4074
k_l1_l3 l.xitx.xl1.l1 l.xitx.xl3.l1 -0.3429
k_l1_lt l.xitx.xl1.l1 l.xitx.xlt.l1 -0.0108
k_l2_l3 l.xitx.xl2.l1 l.xitx.xl3.l1 0.2397
k_l2_lt l.xitx.xl2.l1 l.xitx.xlt.l1 0.0202
k_l3_lt l.xitx.xl3.l1 l.xitx.xlt.l1 0.0065


.control
set num_threads=1
sp lin 301 10e9 40e9
write twostage_sp.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
