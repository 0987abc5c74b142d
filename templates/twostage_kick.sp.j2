twostage kick bench, written by aalna views from templates/twostage_kick.sp.j2 and design/lna.sizes.toml
* No RF input. The sp bench's bias and 50 ohm terminations through DC blocks, then 5 ps current kicks of
* 100 uA at 20 ps into the interstage (the stage-1 collector at L1) and into the shared cascode base. A stable
* pair of stages rings down, so the peak deviation of out2 between 1.0 and 1.5 ns must be well under its peak
* in the first 0.5 ns after the kicks.

vdd vdd 0 {vdd}
lchoke vdd out2 10n

{% include "twostage_bias.sp.j2" %}

rsource p1 0 50
cblock1 p1 rfin 10p
rload p2 0 50
cblock2 p2 out2 10p

{% include "twostage_cells.sp.j2" %}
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
