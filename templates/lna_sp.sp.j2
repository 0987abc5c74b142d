sp bench, written by aalna views from templates/lna_sp.sp.j2, design/lna.sizes.toml and specs/lna.toml
* The whole LNA between 50 ohm ports from 0.1 to 60 GHz. The LNA holds its own DC blocks and the rppd paths
* to ground at both pads, so the ports connect straight to in and out. The K lines couple the coils that
* the lna schematic places flat, and the cwind lines hold the capacitance between them. S-parameters up to {{ lna_split_ghz }} GHz, {{ lna_decade_points }} points a decade, go to lna_sp_low.raw,
* and those from {{ lna_split_ghz }} GHz in {{ lna_step_ghz }} GHz steps to lna_sp.raw. The post script joins both.

vdd vdd 0 {vdd}
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut p1 p2 vdd 0 lna
{% for line in lna_k_lines %}{{ line }}
{% endfor %}
.control
set num_threads=1
sp dec {{ lna_decade_points }} {{ lna_low_hz }} {{ lna_split_hz }}
write lna_sp_low.raw s_1_1 s_2_1 s_1_2 s_2_2
sp lin {{ lna_points }} {{ lna_split_hz }} {{ lna_high_hz }}
write lna_sp.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
