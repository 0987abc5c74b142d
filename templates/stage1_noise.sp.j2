stage1 noise bench, written by aalna views from templates/stage1_noise.sp.j2, design/lna.sizes.toml and specs/lna.toml
* Stage 1 as in the sp bench, driven from a noiseless 50 ohm source and loaded by a noiseless 50 ohm
* resistor. The input-referred noise over the band goes to stage1_noise.raw, and the post script adds
* 4kT0 50 ohm for the source, because a resistor at temp=16.85 is not a 290 K source in ngspice 45.

vdd vdd 0 {vdd}
lchoke vdd out 10n

{% include "core_bias.sp.j2" %}
vin src 0 dc 0 ac 1
rsrc src srcb 50 noisy=0
cblock1 srcb rfin 10p
cblock2 out load 10p
rload load 0 50 noisy=0

xdut rfin out vcas vbias 0 lna_stage1
ktin l.xdut.xlb.l1 l.xdut.xle.l1 {{ tin_k }}

.control
set num_threads=1
noise v(load) vin lin {{ band_points }} {{ band_low_hz }} {{ band_high_hz }}
setplot noise1
write stage1_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
