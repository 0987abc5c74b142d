v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_itx.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_itx: interstage notch transformer (L1 to L2, L3 closed by C3) and the stage-2 emitter tank, {{ itx_step }}} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=out1}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=base2}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=emit2}
C {iopin.sym} -400 0 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1 device=inductor spiceprefix=X w={{ l1_w }} s={{ l1_s }} d={{ l1_d }} nr_r=1 m=1 lead={{ l1_lead }} rlead={{ l1_rlead }} clead_p={{ l1_clead_p }} clead_m={{ l1_clead_m }} {{ coil_format }}}
C {lab_pin.sym} 0 -30 0 0 {name=ll1p lab=out1}
C {lab_pin.sym} 0 30 0 0 {name=ll1m lab=vdd}
C {lab_pin.sym} 30 30 0 1 {name=ll1s lab=gnd}
C {sg13g2_pr/inductor.sym} 200 0 0 0 {name=L2 device=inductor spiceprefix=X w={{ l2_w }} s={{ l2_s }} d={{ l2_d }} nr_r={{ l2_turns }} m=1 lead={{ l2_lead }} rlead={{ l2_rlead }} clead_p={{ l2_clead_p }} clead_m={{ l2_clead_m }} {{ coil_format }}}
C {lab_pin.sym} 200 -30 0 0 {name=ll2p lab=base2}
C {lab_pin.sym} 200 30 0 0 {name=ll2m lab=cold}
C {lab_pin.sym} 230 30 0 1 {name=ll2s lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 140 0 0 {name=CDEC model=cap_cmim w={{ cdec_w }} l={{ cdec_l }} m=1 spiceprefix=X}
C {lab_pin.sym} 200 110 0 0 {name=lcdt lab=cold}
C {lab_pin.sym} 200 170 0 0 {name=lcdb lab=gnd}
C {sg13g2_pr/inductor.sym} 400 0 0 0 {name=L3 device=inductor spiceprefix=X w={{ l3_w }} s=2.1e-6 d={{ l3_d }} nr_r=1 m=1 lead={{ l3_lead }} rlead={{ l3_rlead }} clead_p={{ l3_clead_p }} clead_m={{ l3_clead_m }} {{ coil_format }}}
C {lab_pin.sym} 400 -30 0 0 {name=ll3p lab=n3}
C {lab_pin.sym} 400 30 0 0 {name=ll3m lab=gnd}
C {lab_pin.sym} 430 30 0 1 {name=ll3s lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 400 140 0 0 {name=C3 model=cap_cmim w={{ c3_w }} l={{ c3_l }} m=1 spiceprefix=X}
C {lab_pin.sym} 400 110 0 0 {name=lc3t lab=n3}
C {lab_pin.sym} 400 170 0 0 {name=lc3b lab=gnd}
C {sg13g2_pr/inductor.sym} 600 0 0 0 {name=LT device=inductor spiceprefix=X w={{ lt_w }} s=2.1e-6 d={{ lt_d }} nr_r=1 m=1 lead={{ lt_lead }} rlead={{ lt_rlead }} clead_p={{ lt_clead_p }} clead_m={{ lt_clead_m }} {{ coil_format }}}
C {lab_pin.sym} 600 -30 0 0 {name=lltp lab=emit2}
C {lab_pin.sym} 600 30 0 0 {name=lltm lab=gnd}
C {lab_pin.sym} 630 30 0 1 {name=llts lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 140 0 0 {name=CT model=cap_cmim w={{ ct_w }} l={{ ct_l }} m=1 spiceprefix=X}
C {lab_pin.sym} 600 110 0 0 {name=lctt lab=emit2}
C {lab_pin.sym} 600 170 0 0 {name=lctb lab=gnd}
