sp bench, written by aalna views from templates/lna_sp.sp.j2, design/lna.sizes.toml and specs/lna.toml
* The whole LNA between 50 ohm ports from 0.1 to 60 GHz. The LNA holds its own DC blocks and the rppd paths
* to ground at both pads, so the ports connect straight to in and out. The K lines couple the coils that
* the lna schematic places flat. S-parameters go to lna_sp.raw, which the post script reads.

vdd vdd 0 {vdd}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut p1 p2 vdd 0 lna
{% for line in lna_k_lines %}{{ line }}
{% endfor %}
.control
set num_threads=1
sp lin {{ lna_points }} {{ lna_low_hz }} {{ lna_high_hz }}
write lna_sp.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
