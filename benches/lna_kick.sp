kick bench, written by aalna views from templates/lna_kick.sp.j2 and design/lna.sizes.toml
* The whole LNA with no RF input, both ports on 50 ohm and the K lines of the sp bench. At 20 ps, current
* kicks of 100 uA for 5 ps go into the interstage (out1, the stage-1 collector) and into the cascode base
* vcas, which both cores share, so it is kicked once. A stable LNA rings down, so the peak deviation of
* out2 from its operating point between 1.0 and 1.5 ns must be well under its peak in the first 0.5 ns.
* out2, the stage-2 collector, is watched rather than port 2, because COUT into 50 ohm passes little of
* a ringing below the band to the port.

vdd vdd 0 {vdd}
rsource p1 0 50
rload p2 0 50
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

ikick_out1 0 xdut.out1 pulse(0 100u 20p 2p 2p 5p 10)
ikick_vcas 0 xdut.vcas pulse(0 100u 20p 2p 2p 5p 10)

.control
set num_threads=1
tran 0.25p 1.5n
let deviation = abs(v(xdut.out2) - v(xdut.out2)[0])
meas tran early_v max deviation from=20p to=520p
meas tran late_v max deviation from=1n to=1.5n
let kick_peak_mv = early_v * 1000
let kick_decay_ratio = late_v / early_v
print kick_peak_mv
print kick_decay_ratio
.endc
.end
