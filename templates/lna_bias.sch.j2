v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_bias.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: sg13_hv mirror, beta-compensated replicas and cascode-base stack, {{ bias_step }}} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vbias1}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vbias2}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vcas}
{% for name, net, w, ng in mirrors %}{% set x = 200 * loop.index0 %}C {sg13g2_pr/sg13_hv_pmos.sym} {{ x }} -300 0 0 {name={{ name }} model=sg13_hv_pmos w={{ w }} l={{ mirror_l }} ng={{ ng }} m=1 spiceprefix=X}
C {lab_pin.sym} {{ x + 20 }} -330 0 1 {name=l{{ name }}s lab=vdd}
C {lab_pin.sym} {{ x - 20 }} -300 0 0 {name=l{{ name }}g lab=ref}
C {lab_pin.sym} {{ x + 20 }} -270 0 1 {name=l{{ name }}d lab={{ net }}}
C {lab_pin.sym} {{ x + 20 }} -300 0 1 {name=l{{ name }}b lab=vdd}
{% endfor %}{% for chain in chains %}{% set x = 200 * loop.index0 %}{% for name, top, bottom, w, l in chain %}{% set y = 100 * loop.index0 %}C {sg13g2_pr/rppd.sym} {{ x }} {{ y }} 0 0 {name={{ name }} w={{ w }} l={{ l }} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} {{ x }} {{ y - 30 }} 0 0 {name=l{{ name }}p lab={{ top }}}
C {lab_pin.sym} {{ x }} {{ y + 30 }} 0 0 {name=l{{ name }}m lab={{ bottom }}}
{% endfor %}{% endfor %}{% for name, collector, base, emitter, nx in [("QR1", "vbias1", "base1", "gnd", 1), ("QR2", "vbias2", "base2", "gnd", 1), ("QC1", "vcas", "vcas", "stack", stack_nx), ("QC2", "stack", "stack", "gnd", stack_nx)] %}{% set x = 200 * loop.index0 %}C {sg13g2_pr/npn13G2.sym} {{ x }} 500 0 0 {name={{ name }} model=npn13G2 spiceprefix=X Nx={{ nx }}}
C {lab_pin.sym} {{ x + 20 }} 470 0 1 {name=l{{ name }}c lab={{ collector }}}
C {lab_pin.sym} {{ x - 20 }} 500 0 0 {name=l{{ name }}b lab={{ base }}}
C {lab_pin.sym} {{ x + 20 }} 530 0 1 {name=l{{ name }}e lab={{ emitter }}}
C {lab_pin.sym} {{ x + 20 }} 500 0 1 {name=l{{ name }}s lab=gnd}
{% endfor %}{% for name, net in [("CB1", "vbias1"), ("CB2", "vbias2"), ("CCAS", "vcas"), ("CVDD", "vdd")] %}{% set x = 200 * loop.index0 %}C {sg13g2_pr/cap_cmim.sym} {{ x }} 700 0 0 {name={{ name }} model=cap_cmim w={{ bias_cap_w }} l={{ bias_cap_l }} m=1 spiceprefix=X}
C {lab_pin.sym} {{ x }} 670 0 0 {name=l{{ name }}t lab={{ net }}}
C {lab_pin.sym} {{ x }} 730 0 0 {name=l{{ name }}b lab=gnd}
{% endfor %}