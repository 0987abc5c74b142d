{{ cell }} op bench, written by aalna views from templates/lna_q1core_op.sp.j2 and design/lna.sizes.toml
* Q1 is biased as the stage-{{ stage }} mirror will bias it: a one-emitter replica at 1/{{ q1_emitters }} of the current,
* its base fed through {{ q1_emitters }} times the base feed resistance by a buffer, so that base current drops match.
* The cascode base comes from two stacked diode-connected HBTs fed from vdd through {{ rcas_ohm }} ohm.

vdd vdd 0 {vdd}
vsense vdd col 0
lchoke col out 10n

{% include "core_bias.sp.j2" %}
xdut in emit out vcas vbias 0 {{ cell }}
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
