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

C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1 device=inductor spiceprefix=X w=3.5e-6 s=13.3e-6 d=158.0e-6 nr_r=1 m=1 lead=3.094e-11 rlead=5.443 clead_p=2.865e-15 clead_m=2.865e-15 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 0 -30 0 0 {name=ll1p lab=out1}
C {lab_pin.sym} 0 30 0 0 {name=ll1m lab=vdd}
C {lab_pin.sym} 30 30 0 1 {name=ll1s lab=gnd}

C {sg13g2_pr/inductor.sym} 100 0 0 0 {name=L2 device=inductor spiceprefix=X w=4.5e-6 s=2.1e-6 d=188.0e-6 nr_r=2 m=1 lead=6.751e-12 rlead=0.2719 clead_p=3.575e-16 clead_m=1.318e-15 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 100 -30 0 0 {name=ll2p lab=base2}
C {lab_pin.sym} 100 30 0 0 {name=ll2m lab=cold}
C {lab_pin.sym} 130 30 0 1 {name=ll2s lab=gnd}

C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CDEC model=cap_cmim w=35.0e-6 l=35.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=lcdecp lab=cold}
C {lab_pin.sym} 200 30 0 0 {name=lcdecm lab=gnd}

C {sg13g2_pr/inductor.sym} 300 0 0 0 {name=L3 device=inductor spiceprefix=X w=7.0e-6 s=2.1e-6 d=121.0e-6 nr_r=1 m=1 lead=6.029e-11 rlead=5.967 clead_p=7.274e-15 clead_m=4.825e-15 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 300 -30 0 0 {name=ll3p lab=n3}
C {lab_pin.sym} 300 30 0 0 {name=ll3m lab=gnd}
C {lab_pin.sym} 330 30 0 1 {name=ll3s lab=gnd}

C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=7.25e-6 l=7.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=lc3p lab=n3}
C {lab_pin.sym} 400 30 0 0 {name=lc3m lab=gnd}

C {sg13g2_pr/inductor.sym} 500 0 0 0 {name=LT device=inductor spiceprefix=X w=7.0e-6 s=2.1e-6 d=45.0e-6 nr_r=1 m=1 lead=1.06e-11 rlead=0.9576 clead_p=1.547e-15 clead_m=2.745e-15 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 500 -30 0 0 {name=lltp lab=emit2}
C {lab_pin.sym} 500 30 0 0 {name=lltm lab=gnd}
C {lab_pin.sym} 530 30 0 1 {name=llts lab=gnd}

C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CT model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=lctp lab=emit2}
C {lab_pin.sym} 600 30 0 0 {name=lctm lab=gnd}

C {sg13g2_pr/inductor.sym} 700 0 0 0 {name=LOUT device=inductor spiceprefix=X w=4.0e-6 s=2.1e-6 d=200.0e-6 nr_r=1 m=1 lead=0 rlead=0 clead_p=0 clead_m=0 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 700 -30 0 0 {name=lloutp lab=vdd}
C {lab_pin.sym} 700 30 0 0 {name=lloutm lab=out2}
C {lab_pin.sym} 730 30 0 1 {name=llouts lab=gnd}

C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=COUT model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=lcoutp lab=out2}
C {lab_pin.sym} 800 30 0 0 {name=lcoutm lab=out}

C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RL w=2.0e-6 l=7.45e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=lrlp lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=lrlm lab=out2}

C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=ROUT w=0.5e-6 l=11.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=lroutp lab=out}
C {lab_pin.sym} 900 30 0 0 {name=lroutm lab=gnd}

C {lna_stage1.sym} 0 400 0 0 {name=xstage1}
C {lab_pin.sym} -80 300 0 0 {name=lxstage1_0 lab=in}
C {lab_pin.sym} -80 320 0 0 {name=lxstage1_1 lab=out1}
C {lab_pin.sym} -80 340 0 0 {name=lxstage1_2 lab=vcas}
C {lab_pin.sym} -80 360 0 0 {name=lxstage1_3 lab=vbias1}
C {lab_pin.sym} -80 380 0 0 {name=lxstage1_4 lab=gnd}
C {lna_q2core.sym} 400 400 0 0 {name=xcore2}
C {lab_pin.sym} 320 280 0 0 {name=lxcore2_0 lab=base2}
C {lab_pin.sym} 320 300 0 0 {name=lxcore2_1 lab=emit2}
C {lab_pin.sym} 320 320 0 0 {name=lxcore2_2 lab=out2}
C {lab_pin.sym} 320 340 0 0 {name=lxcore2_3 lab=vcas}
C {lab_pin.sym} 320 360 0 0 {name=lxcore2_4 lab=vbias2}
C {lab_pin.sym} 320 380 0 0 {name=lxcore2_5 lab=gnd}
C {lna_bias.sym} 800 400 0 0 {name=xbias}
C {lab_pin.sym} 720 300 0 0 {name=lxbias_0 lab=vdd}
C {lab_pin.sym} 720 320 0 0 {name=lxbias_1 lab=gnd}
C {lab_pin.sym} 720 340 0 0 {name=lxbias_2 lab=vbias1}
C {lab_pin.sym} 720 360 0 0 {name=lxbias_3 lab=vbias2}
C {lab_pin.sym} 720 380 0 0 {name=lxbias_4 lab=vcas}

