twostage kick bench, written by aalna views from templates/twostage_kick.sp.j2 and design/lna.sizes.toml
* No RF input. The sp bench's bias and 50 ohm terminations through DC blocks, then 5 ps current kicks of
* 100 uA at 20 ps into the interstage (the stage-1 collector at L1) and into the shared cascode base. A stable
* pair of stages rings down, so the peak deviation of out2 between 1.0 and 1.5 ns must be well under its peak
* in the first 0.5 ns after the kicks.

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


rsource p1 0 50
cblock1 p1 rfin 10p
rload p2 0 50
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


ikickitx 0 out1 pulse(0 100u 20p 2p 2p 5p 10)
ikickcas 0 vcas pulse(0 100u 20p 2p 2p 5p 10)

.control
set num_threads=1
tran 0.25p 1.5n
let deviation = abs(v(out2) - v(out2)[0])
meas tran early_v max deviation from=20p to=520p
meas tran late_v max deviation from=1n to=1.5n
let kick_peak_mv = early_v * 1000
let kick_decay_ratio = late_v / early_v
print kick_peak_mv
print kick_decay_ratio
.endc
.end
