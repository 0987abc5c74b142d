v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna: two-stage cascode LNA with the interstage notch and the stage-2 emitter tank; stage 1 is the unit lna_stage1, and the coupled coils of the interstage are placed flat so that the K lines of models/lna_coupling.spice name them as the extraction will} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=gnd}
{% macro two(symbol, x, name, top, bottom, attributes) -%}
C {sg13g2_pr/{{ symbol }}.sym} {{ x }} 0 0 0 {name={{ name }} {{ attributes }}}
C {lab_pin.sym} {{ x }} -30 0 0 {name=l{{ name|lower }}p lab={{ top }}}
C {lab_pin.sym} {{ x }} 30 0 0 {name=l{{ name|lower }}m lab={{ bottom }}}
{% if symbol == "inductor" %}C {lab_pin.sym} {{ x + 30 }} 30 0 1 {name=l{{ name|lower }}s lab=gnd}
{% endif %}{%- endmacro %}
{{ two("inductor", 0, "L1", "out1", "vdd", "device=inductor spiceprefix=X w=" ~ l1_w ~ " s=" ~ l1_s ~ " d=" ~ l1_d ~ " nr_r=1 m=1 lead=" ~ l1_lead ~ " rlead=" ~ l1_rlead ~ " clead_p=" ~ l1_clead_p ~ " clead_m=" ~ l1_clead_m ~ " " ~ coil_format) }}
{{ two("inductor", 100, "L2", "base2", "cold", "device=inductor spiceprefix=X w=" ~ l2_w ~ " s=" ~ l2_s ~ " d=" ~ l2_d ~ " nr_r=" ~ l2_turns ~ " m=1 lead=" ~ l2_lead ~ " rlead=" ~ l2_rlead ~ " clead_p=" ~ l2_clead_p ~ " clead_m=" ~ l2_clead_m ~ " " ~ coil_format) }}
{{ two("cap_cmim", 200, "CDEC", "cold", "gnd", "model=cap_cmim w=" ~ cdec_w ~ " l=" ~ cdec_l ~ " m=1 spiceprefix=X") }}
{{ two("inductor", 300, "L3", "n3", "gnd", "device=inductor spiceprefix=X w=" ~ l3_w ~ " s=2.1e-6 d=" ~ l3_d ~ " nr_r=1 m=1 lead=" ~ l3_lead ~ " rlead=" ~ l3_rlead ~ " clead_p=" ~ l3_clead_p ~ " clead_m=" ~ l3_clead_m ~ " " ~ coil_format) }}
{{ two("cap_cmim", 400, "C3", "n3", "gnd", "model=cap_cmim w=" ~ c3_w ~ " l=" ~ c3_l ~ " m=1 spiceprefix=X") }}
{{ two("inductor", 500, "LT", "emit2", "gnd", "device=inductor spiceprefix=X w=" ~ lt_w ~ " s=2.1e-6 d=" ~ lt_d ~ " nr_r=1 m=1 lead=" ~ lt_lead ~ " rlead=" ~ lt_rlead ~ " clead_p=" ~ lt_clead_p ~ " clead_m=" ~ lt_clead_m ~ " " ~ coil_format) }}
{{ two("cap_cmim", 600, "CT", "emit2", "gnd", "model=cap_cmim w=" ~ ct_w ~ " l=" ~ ct_l ~ " m=1 spiceprefix=X") }}
{{ two("inductor", 700, "LOUT", "vdd", "out2", "device=inductor spiceprefix=X w=" ~ lout_w ~ " s=2.1e-6 d=" ~ lout_d ~ " nr_r=1 m=1 lead=" ~ lout_lead ~ " rlead=" ~ lout_rlead ~ " clead_p=" ~ lout_clead_p ~ " clead_m=" ~ lout_clead_m ~ " " ~ coil_format) }}
{{ two("cap_cmim", 800, "COUT", "out2", "out", "model=cap_cmim w=" ~ cout_w ~ " l=" ~ cout_w ~ " m=1 spiceprefix=X") }}
{{ two("rppd", 1000, "RL", "vdd", "out2", "w=" ~ load_w ~ " l=" ~ load_l ~ " model=rppd body=gnd spiceprefix=X b=0 m=1") }}
{{ two("rppd", 900, "ROUT", "out", "gnd", "w=" ~ pad_w ~ " l=" ~ pad_l ~ " model=rppd body=gnd spiceprefix=X b=0 m=1") }}
{% for cell, name, x, nets in blocks %}C {{ '{' }}{{ cell }}.sym{{ '}' }} {{ x }} 400 0 0 {name={{ name }}}
{% for net in nets %}C {lab_pin.sym} {{ x - 80 }} {{ 400 + 20 * loop.index0 - 20 * nets|length }} 0 0 {name=l{{ name }}_{{ loop.index0 }} lab={{ net }}}
{% endfor %}{% endfor %}
