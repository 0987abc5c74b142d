lna_q2core op bench, written by aalna views from templates/lna_q1core_op.sp.j2 and design/lna.sizes.toml
* Q1 is biased as the stage-2 mirror will bias it: a one-emitter replica at 1/4 of the current,
* its base fed through 4 times the base feed resistance by a buffer, so that base current drops match.
* The cascode base comes from two stacked diode-connected HBTs fed from vdd through 470 ohm.

vdd vdd 0 {vdd}
vsense vdd col 0
lchoke col out 10n

iref vdd ref 0.725m
xqr ref rbase 0 0 npn13G2 Nx=1
xrr vbias rbase 0 rppd w=0.5e-6 l=15.217e-6 b=0 m=1
ebuf vbias 0 ref 0 1

rcas vdd vcas 470
xqc1 vcas vcas stack 0 npn13G2 Nx=1
xqc2 stack stack 0 0 npn13G2 Nx=1

xdut in emit out vcas vbias 0 lna_q2core
vemit emit 0 0

.control
set num_threads=1
op
let ic_ma = i(vsense) * 1000
let vbc_q1_v = v(in) - v(xdut.mid)
let vbc_q2_v = v(vcas) - v(out)
let vce_q1_v = v(xdut.mid) - v(emit)
print ic_ma
print vbc_q1_v
print vbc_q2_v
print vce_q1_v
.endc
.end
