lna_bias op bench, written by aalna views from templates/lna_bias_op.sp.j2 and design/lna.sizes.toml
* Both cascode cores are biased by lna_bias, with their collectors fed through chokes and their emitters grounded.

vdd vdd 0 {vdd}
vsense vdd supply 0
xdut supply 0 vbias1 vbias2 vcas lna_bias

vsense1 vdd col1 0
lchoke1 col1 out1 10n
xcore1 in1 emit1 out1 vcas vbias1 0 lna_q1core
vemit1 emit1 0 0

vsense2 vdd col2 0
lchoke2 col2 out2 10n
xcore2 in2 emit2 out2 vcas vbias2 0 lna_q2core
vemit2 emit2 0 0

.control
set num_threads=1
op
let ibias_ma = i(vsense) * 1000
let ic1_ma = i(vsense1) * 1000
let ic2_ma = i(vsense2) * 1000
let vbc1_q1_v = v(in1) - v(xcore1.mid)
let vbc2_q1_v = v(in2) - v(xcore2.mid)
let vcas_v = v(vcas)
print ibias_ma
print ic1_ma
print ic2_ma
print vbc1_q1_v
print vbc2_q1_v
print vcas_v
.endc
.end
