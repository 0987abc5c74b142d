v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_q1core.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_q1core: stage-1 cascode core, aalna sweep lna input-match: Q1's emitter count from the input match, at the current of the zopt_vs_emitter step, Q2 three times its area sizes} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=emit}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vbias}
C {iopin.sym} -400 40 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 70 0 1 {name=l1c0 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l1b0 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l1e0 lab=emit}
C {lab_pin.sym} 20 100 0 1 {name=l1s0 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 70 0 1 {name=l1c1 lab=mid}
C {lab_pin.sym} 180 100 0 0 {name=l1b1 lab=in}
C {lab_pin.sym} 220 130 0 1 {name=l1e1 lab=emit}
C {lab_pin.sym} 220 100 0 1 {name=l1s1 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -130 0 1 {name=l2c0 lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l2b0 lab=vcas}
C {lab_pin.sym} 20 -70 0 1 {name=l2e0 lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l2s0 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 -130 0 1 {name=l2c1 lab=out}
C {lab_pin.sym} 180 -100 0 0 {name=l2b1 lab=vcas}
C {lab_pin.sym} 220 -70 0 1 {name=l2e1 lab=mid}
C {lab_pin.sym} 220 -100 0 1 {name=l2s1 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 -130 0 1 {name=l2c2 lab=out}
C {lab_pin.sym} 380 -100 0 0 {name=l2b2 lab=vcas}
C {lab_pin.sym} 420 -70 0 1 {name=l2e2 lab=mid}
C {lab_pin.sym} 420 -100 0 1 {name=l2s2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 620 -130 0 1 {name=l2c3 lab=out}
C {lab_pin.sym} 580 -100 0 0 {name=l2b3 lab=vcas}
C {lab_pin.sym} 620 -70 0 1 {name=l2e3 lab=mid}
C {lab_pin.sym} 620 -100 0 1 {name=l2s3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -100 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 -130 0 1 {name=l2c4 lab=out}
C {lab_pin.sym} 780 -100 0 0 {name=l2b4 lab=vcas}
C {lab_pin.sym} 820 -70 0 1 {name=l2e4 lab=mid}
C {lab_pin.sym} 820 -100 0 1 {name=l2s4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1020 -130 0 1 {name=l2c5 lab=out}
C {lab_pin.sym} 980 -100 0 0 {name=l2b5 lab=vcas}
C {lab_pin.sym} 1020 -70 0 1 {name=l2e5 lab=mid}
C {lab_pin.sym} 1020 -100 0 1 {name=l2s5 lab=gnd}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=RB w=0.5e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 0 {name=lrbp lab=vbias}
C {lab_pin.sym} -200 130 0 0 {name=lrbm lab=in}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=CCAS model=cap_cmim w=35.0e-6 l=35.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=lcct lab=vcas}
C {lab_pin.sym} -200 -70 0 0 {name=lccb lab=gnd}
