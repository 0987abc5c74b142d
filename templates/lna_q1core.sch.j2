v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_q1core.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {{ "{" ~ cell }}: stage-{{ stage }} cascode core, {{ step }} sizes} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=emit}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vbias}
C {iopin.sym} -400 40 0 0 {name=p6 lab=gnd}
{% for i in range(q1_instances) %}{% set x = 200 * i %}C {sg13g2_pr/npn13G2.sym} {{ x }} 100 0 0 {name=Q1{{ suffix(i, q1_instances) }} model=npn13G2 spiceprefix=X Nx={{ q1_nx }}}
C {lab_pin.sym} {{ x + 20 }} 70 0 1 {name=l1c{{ i }} lab=mid}
C {lab_pin.sym} {{ x - 20 }} 100 0 0 {name=l1b{{ i }} lab=in}
C {lab_pin.sym} {{ x + 20 }} 130 0 1 {name=l1e{{ i }} lab=emit}
C {lab_pin.sym} {{ x + 20 }} 100 0 1 {name=l1s{{ i }} lab=gnd}
{% endfor %}{% for i in range(q2_instances) %}{% set x = 200 * i %}C {sg13g2_pr/npn13G2.sym} {{ x }} -100 0 0 {name=Q2{{ suffix(i, q2_instances) }} model=npn13G2 spiceprefix=X Nx={{ q2_nx }}}
C {lab_pin.sym} {{ x + 20 }} -130 0 1 {name=l2c{{ i }} lab=out}
C {lab_pin.sym} {{ x - 20 }} -100 0 0 {name=l2b{{ i }} lab=vcas}
C {lab_pin.sym} {{ x + 20 }} -70 0 1 {name=l2e{{ i }} lab=mid}
C {lab_pin.sym} {{ x + 20 }} -100 0 1 {name=l2s{{ i }} lab=gnd}
{% endfor %}C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=RB w={{ rb_w }} l={{ rb_l }} model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 0 {name=lrbp lab=vbias}
C {lab_pin.sym} -200 130 0 0 {name=lrbm lab=in}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=CCAS model=cap_cmim w={{ ccas_w }} l={{ ccas_l }} m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=lcct lab=vcas}
C {lab_pin.sym} -200 -70 0 0 {name=lccb lab=gnd}
