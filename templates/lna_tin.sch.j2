v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_tin.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_tin: input transformer, Lb in the base path coupled to Le in the emitter, {{ tin_step }}} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=base}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=emit}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=LB device=inductor spiceprefix=X w={{ lb_w }} s={{ lb_s }} d={{ lb_d }} nr_r={{ lb_turns }} m=1 lead={{ lb_lead }} rlead={{ lb_rlead }} clead_p={{ lb_clead_p }} clead_m={{ lb_clead_m }} {{ coil_format }}}
C {lab_pin.sym} 0 -30 0 0 {name=llbp lab=in}
C {lab_pin.sym} 0 30 0 0 {name=llbm lab=base}
C {lab_pin.sym} 30 30 0 1 {name=llbs lab=gnd}
C {sg13g2_pr/inductor.sym} 200 0 0 0 {name=LE device=inductor spiceprefix=X w={{ le_w }} s=2.1e-6 d={{ le_d }} nr_r=1 m=1 lead={{ le_lead }} rlead={{ le_rlead }} clead_p={{ le_clead_p }} clead_m={{ le_clead_m }} {{ coil_format }}}
C {lab_pin.sym} 200 -30 0 0 {name=llep lab=emit}
C {lab_pin.sym} 200 30 0 0 {name=llem lab=gnd}
C {lab_pin.sym} 230 30 0 1 {name=lles lab=gnd}
