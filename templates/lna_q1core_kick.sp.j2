{{ cell }} kick bench, written by aalna views from templates/lna_q1core_kick.sp.j2 and design/lna.sizes.toml
* No RF input. The op bench's bias and 50 ohm terminations through DC blocks at both ports, then a 5 ps current
* kick of 100 uA into the base of Q1 and into the cascode base at 20 ps. A stable core rings down, so the peak
* deviation of out between 1.0 and 1.5 ns must be well under the peak in the first 0.5 ns after the kick.

vdd vdd 0 {vdd}
lchoke vdd out 10n

{% include "core_bias.sp.j2" %}
rsource p1 0 50
cblock1 p1 in 10p
rload p2 0 50
cblock2 p2 out 10p

xdut in emit out vcas vbias 0 {{ cell }}
vemit emit 0 0

ikickin 0 in pulse(0 100u 20p 2p 2p 5p 10)
ikickcas 0 vcas pulse(0 100u 20p 2p 2p 5p 10)

.control
set num_threads=1
tran 0.25p 1.5n
let deviation = abs(v(out) - v(out)[0])
meas tran early_v max deviation from=20p to=520p
meas tran late_v max deviation from=1n to=1.5n
let kick_peak_mv = early_v * 1000
let kick_decay_ratio = late_v / early_v
print kick_peak_mv
print kick_decay_ratio
.endc
.end
