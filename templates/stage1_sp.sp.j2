stage1 sp bench, written by aalna views from templates/stage1_sp.sp.j2, design/lna.sizes.toml and specs/lna.toml
* Stage 1 of the LNA, the unit lna_stage1: port 1 drives its input port (CIN, RIN and Lb) through a DC block,
* Le degenerates Q1, and port 2 takes the collector through a DC block, with a choke to vdd. The K line couples Lb and Le of the
* transformer. S-parameters over the band go to stage1_sp.raw, which the post script reads.

vdd vdd 0 {vdd}
lchoke vdd out 10n

{% include "core_bias.sp.j2" %}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 rfin 10p
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 p2 out 10p

xdut rfin out vcas vbias 0 lna_stage1
ktin l.xdut.xlb.l1 l.xdut.xle.l1 {{ tin_k }}

.control
set num_threads=1
sp lin {{ band_points }} {{ band_low_hz }} {{ band_high_hz }}
write stage1_sp.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
