v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_stage1.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_stage1: stage 1 drawn as one unit, the input port with CIN and RIN, Lb in the base path coupled to Le in the emitter, and core 1; aalna sweep lna input-match (see [input_match])} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=out1}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=vcas}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=vbias}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=gnd}

C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=CIN model=cap_cmim w=35.0e-6 l=35.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 0 {name=lcinp lab=in}
C {lab_pin.sym} -400 30 0 0 {name=lcinm lab=rfin}

C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RIN w=0.5e-6 l=11.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=lrinp lab=in}
C {lab_pin.sym} -300 30 0 0 {name=lrinm lab=gnd}

C {sg13g2_pr/inductor.sym} -200 0 0 0 {name=LB device=inductor spiceprefix=X w=6.5e-6 s=2.1e-6 d=183.5e-6 nr_r=1 m=1 lead=7.065e-11 rlead=1.411 clead_p=8.844e-15 clead_m=1.004e-14 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} -200 -30 0 0 {name=llbp lab=rfin}
C {lab_pin.sym} -200 30 0 0 {name=llbm lab=base}
C {lab_pin.sym} -170 30 0 1 {name=llbs lab=gnd}

C {sg13g2_pr/inductor.sym} -100 0 0 0 {name=LE device=inductor spiceprefix=X w=3.0e-6 s=2.1e-6 d=20.0e-6 nr_r=1 m=1 lead=1.761e-11 rlead=0.5173 clead_p=6.692e-15 clead_m=2.591e-16 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} -100 -30 0 0 {name=llep lab=emit}
C {lab_pin.sym} -100 30 0 0 {name=llem lab=gnd}
C {lab_pin.sym} -70 30 0 1 {name=lles lab=gnd}

C {lna_q1core.sym} 0 400 0 0 {name=xcore1}
C {lab_pin.sym} -80 280 0 0 {name=lxcore1_0 lab=base}
C {lab_pin.sym} -80 300 0 0 {name=lxcore1_1 lab=emit}
C {lab_pin.sym} -80 320 0 0 {name=lxcore1_2 lab=out1}
C {lab_pin.sym} -80 340 0 0 {name=lxcore1_3 lab=vcas}
C {lab_pin.sym} -80 360 0 0 {name=lxcore1_4 lab=vbias}
C {lab_pin.sym} -80 380 0 0 {name=lxcore1_5 lab=gnd}

