v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_q1core.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_q2core: stage-2 cascode core, aalna size lna: stage-2 Q1 from stage2_emitters at the stage-2 current, Q2 three times its area sizes} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=emit}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vbias}
C {iopin.sym} -400 40 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 70 0 1 {name=l1c0 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l1b0 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l1e0 lab=emit}
C {lab_pin.sym} 20 100 0 1 {name=l1s0 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -130 0 1 {name=l2c0 lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l2b0 lab=vcas}
C {lab_pin.sym} 20 -70 0 1 {name=l2e0 lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l2s0 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -130 0 1 {name=l2c1 lab=out}
C {lab_pin.sym} 180 -100 0 0 {name=l2b1 lab=vcas}
C {lab_pin.sym} 220 -70 0 1 {name=l2e1 lab=mid}
C {lab_pin.sym} 220 -100 0 1 {name=l2s1 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 -130 0 1 {name=l2c2 lab=out}
C {lab_pin.sym} 380 -100 0 0 {name=l2b2 lab=vcas}
C {lab_pin.sym} 420 -70 0 1 {name=l2e2 lab=mid}
C {lab_pin.sym} 420 -100 0 1 {name=l2s2 lab=gnd}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=RB w=0.5e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 0 {name=lrbp lab=vbias}
C {lab_pin.sym} -200 130 0 0 {name=lrbm lab=in}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=CCAS model=cap_cmim w=35.0e-6 l=35.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=lcct lab=vcas}
C {lab_pin.sym} -200 -70 0 0 {name=lccb lab=gnd}
