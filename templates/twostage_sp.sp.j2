twostage sp bench, written by aalna views from templates/twostage_sp.sp.j2, design/lna.sizes.toml and specs/lna.toml
* Stage 1 (the unit lna_stage1), the interstage lna_itx with its notch and the stage-2 emitter tank, and
* stage 2 (lna_q2core). L1 of lna_itx feeds the stage-1 collector from vdd. Port 2 takes the stage-2
* collector through a DC block, with a choke to vdd. Both cascode bases share one stack. The K lines couple
* the coils of each transformer. S-parameters from {{ sweep_low_hz }} to {{ sweep_high_hz }} Hz go to twostage_sp.raw.

vdd vdd 0 {vdd}
lchoke vdd out2 10n

{% include "twostage_bias.sp.j2" %}

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 p1 rfin 10p
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 p2 out2 10p

{% include "twostage_cells.sp.j2" %}
.control
set num_threads=1
sp lin {{ sweep_points }} {{ sweep_low_hz }} {{ sweep_high_hz }}
write twostage_sp.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
