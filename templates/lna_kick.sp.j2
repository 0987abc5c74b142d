kick bench, written by aalna views from templates/lna_kick.sp.j2 and design/lna.sizes.toml
* The whole LNA with no RF input, both ports on 50 ohm and the K lines of the sp bench. At 20 ps, current
* kicks of 100 uA for 5 ps go into the interstage ({{ kick_interstage }}, the stage-1 collector) and into the cascode base{% if kick_cascode | length == 1 %}
* {{ kick_cascode[0] }}, which both cores share, so it is kicked once.{% else %}s
* {{ kick_cascode | join(", ") }}, one kick each.{% endif %} A stable LNA rings down, so the peak deviation of
* {{ kick_output }} from its operating point between 1.0 and 1.5 ns must be well under its peak in the first 0.5 ns.
* {{ kick_output }}, the stage-2 collector, is watched rather than port 2, because COUT into 50 ohm passes little of
* a ringing below the band to the port.

vdd vdd 0 {vdd}
rsource p1 0 50
rload p2 0 50
xdut p1 p2 vdd 0 lna
{% for line in lna_k_lines %}{{ line }}
{% endfor %}
ikick_{{ kick_interstage }} 0 xdut.{{ kick_interstage }} pulse(0 100u 20p 2p 2p 5p 10)
{% for net in kick_cascode %}ikick_{{ net }} 0 xdut.{{ net }} pulse(0 100u 20p 2p 2p 5p 10)
{% endfor %}
.control
set num_threads=1
tran 0.25p 1.5n
let deviation = abs(v(xdut.{{ kick_output }}) - v(xdut.{{ kick_output }})[0])
meas tran early_v max deviation from=20p to=520p
meas tran late_v max deviation from=1n to=1.5n
let kick_peak_mv = early_v * 1000
let kick_decay_ratio = late_v / early_v
print kick_peak_mv
print kick_decay_ratio
.endc
.end
