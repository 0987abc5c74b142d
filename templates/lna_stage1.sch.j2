v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_stage1.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_stage1: stage 1 drawn as one unit, the input port with CIN and RIN, Lb in the base path coupled to Le in the emitter, and core 1; {{ tin_step }}} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=out1}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=vcas}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=vbias}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=gnd}
{% macro two(symbol, x, name, top, bottom, attributes) -%}
C {sg13g2_pr/{{ symbol }}.sym} {{ x }} 0 0 0 {name={{ name }} {{ attributes }}}
C {lab_pin.sym} {{ x }} -30 0 0 {name=l{{ name|lower }}p lab={{ top }}}
C {lab_pin.sym} {{ x }} 30 0 0 {name=l{{ name|lower }}m lab={{ bottom }}}
{% if symbol == "inductor" %}C {lab_pin.sym} {{ x + 30 }} 30 0 1 {name=l{{ name|lower }}s lab=gnd}
{% endif %}{%- endmacro %}
{{ two("cap_cmim", -400, "CIN", "in", "rfin", "model=cap_cmim w=" ~ cin_w ~ " l=" ~ cin_w ~ " m=1 spiceprefix=X") }}
{{ two("rppd", -300, "RIN", "in", "gnd", "w=" ~ pad_w ~ " l=" ~ pad_l ~ " model=rppd body=gnd spiceprefix=X b=0 m=1") }}
{{ two("inductor", -200, "LB", "rfin", "base", "device=inductor spiceprefix=X w=" ~ lb_w ~ " s=" ~ lb_s ~ " d=" ~ lb_d ~ " nr_r=" ~ lb_turns ~ " m=1 lead=" ~ lb_lead ~ " rlead=" ~ lb_rlead ~ " clead_p=" ~ lb_clead_p ~ " clead_m=" ~ lb_clead_m ~ " " ~ coil_format) }}
{{ two("inductor", -100, "LE", "emit", "gnd", "device=inductor spiceprefix=X w=" ~ le_w ~ " s=2.1e-6 d=" ~ le_d ~ " nr_r=1 m=1 lead=" ~ le_lead ~ " rlead=" ~ le_rlead ~ " clead_p=" ~ le_clead_p ~ " clead_m=" ~ le_clead_m ~ " " ~ coil_format) }}
C {lna_q1core.sym} 0 400 0 0 {name=xcore1}
{% for net in ("base", "emit", "out1", "vcas", "vbias", "gnd") %}C {lab_pin.sym} -80 {{ 400 + 20 * loop.index0 - 120 }} 0 0 {name=lxcore1_{{ loop.index0 }} lab={{ net }}}
{% endfor %}
