v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_itx.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_itx: interstage notch transformer (L1 to L2, L3 closed by C3) and the stage-2 emitter tank, aalna sweep lna interstage (see [interstage_refined]), then C3 and CT from study/lna/schematic_notch.py with the coil models that hold their own capacitance (doc/lna.rst, Rows on both views)} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=out1}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=base2}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=emit2}
C {iopin.sym} -400 0 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1 device=inductor spiceprefix=X w=3.5e-6 s=13.3e-6 d=158.0e-6 nr_r=1 m=1 lead=3.094e-11 rlead=5.443 clead_p=2.865e-15 clead_m=2.865e-15 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 0 -30 0 0 {name=ll1p lab=out1}
C {lab_pin.sym} 0 30 0 0 {name=ll1m lab=vdd}
C {lab_pin.sym} 30 30 0 1 {name=ll1s lab=gnd}
C {sg13g2_pr/inductor.sym} 200 0 0 0 {name=L2 device=inductor spiceprefix=X w=4.5e-6 s=2.1e-6 d=188.0e-6 nr_r=2 m=1 lead=6.751e-12 rlead=0.2719 clead_p=3.575e-16 clead_m=1.318e-15 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 200 -30 0 0 {name=ll2p lab=base2}
C {lab_pin.sym} 200 30 0 0 {name=ll2m lab=cold}
C {lab_pin.sym} 230 30 0 1 {name=ll2s lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 140 0 0 {name=CDEC model=cap_cmim w=35.0e-6 l=35.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 110 0 0 {name=lcdt lab=cold}
C {lab_pin.sym} 200 170 0 0 {name=lcdb lab=gnd}
C {sg13g2_pr/inductor.sym} 400 0 0 0 {name=L3 device=inductor spiceprefix=X w=7.0e-6 s=2.1e-6 d=121.0e-6 nr_r=1 m=1 lead=6.029e-11 rlead=5.967 clead_p=7.274e-15 clead_m=4.825e-15 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 400 -30 0 0 {name=ll3p lab=n3}
C {lab_pin.sym} 400 30 0 0 {name=ll3m lab=gnd}
C {lab_pin.sym} 430 30 0 1 {name=ll3s lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 400 140 0 0 {name=C3 model=cap_cmim w=7.25e-6 l=7.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 110 0 0 {name=lc3t lab=n3}
C {lab_pin.sym} 400 170 0 0 {name=lc3b lab=gnd}
C {sg13g2_pr/inductor.sym} 600 0 0 0 {name=LT device=inductor spiceprefix=X w=7.0e-6 s=2.1e-6 d=45.0e-6 nr_r=1 m=1 lead=1.06e-11 rlead=0.9576 clead_p=1.547e-15 clead_m=2.745e-15 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 600 -30 0 0 {name=lltp lab=emit2}
C {lab_pin.sym} 600 30 0 0 {name=lltm lab=gnd}
C {lab_pin.sym} 630 30 0 1 {name=llts lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 140 0 0 {name=CT model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 110 0 0 {name=lctt lab=emit2}
C {lab_pin.sym} 600 170 0 0 {name=lctb lab=gnd}
