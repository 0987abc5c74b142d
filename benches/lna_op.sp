op bench, written by aalna views from templates/lna_op.sp.j2 and design/lna.sizes.toml
* The whole LNA with its bias cell from the supply, both ports on 50 ohm. pdc_mw is the power drawn from vdd,
* and each vbc line the base-collector voltage of an HBT: the two cascodes (Q1 common emitter, Q2 common base)
* and the bias cell's replicas QR1 and QR2, whose base is fed from their collector through rppd. The bias
* cell's cascode stack QC1 and QC2 is diode-connected, so its base-collector voltage is zero by connection.

vdd vdd 0 {vdd}
vsense vdd supply 0
rsource in 0 50
rload out 0 50
xdut in out supply 0 lna

.control
set num_threads=1
op
let pdc_mw = v(supply) * i(vsense) * 1000
let vbc_stage1_q1_v = v(xdut.xstage1.base) - v(xdut.xstage1.xcore1.mid)
let vbc_stage1_q2_v = v(xdut.vcas) - v(xdut.out1)
let vbc_stage2_q1_v = v(xdut.base2) - v(xdut.xcore2.mid)
let vbc_stage2_q2_v = v(xdut.vcas) - v(xdut.out2)
let vbc_bias_qr1_v = v(xdut.xbias.base1) - v(xdut.vbias1)
let vbc_bias_qr2_v = v(xdut.xbias.base2) - v(xdut.vbias2)
print pdc_mw
print vbc_stage1_q1_v
print vbc_stage1_q2_v
print vbc_stage2_q1_v
print vbc_stage2_q2_v
print vbc_bias_qr1_v
print vbc_bias_qr2_v
.endc
.end
