v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_tin.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_tin: input transformer, Lb in the base path coupled to Le in the emitter, aalna sweep lna input-match (see [input_match]), then Lb and Le from study/lna/input_whole.py on the whole LNA with the coil models that hold their own capacitance (doc/lna.rst, Rows)} 0 -220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=base}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=emit}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=LB device=inductor spiceprefix=X w=5.0e-6 s=2.1e-6 d=191.0e-6 nr_r=1 m=1 lead=3.367e-12 rlead=0.1144 clead_p=3.903e-16 clead_m=3.903e-16 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 0 -30 0 0 {name=llbp lab=in}
C {lab_pin.sym} 0 30 0 0 {name=llbm lab=base}
C {lab_pin.sym} 30 30 0 1 {name=llbs lab=gnd}
C {sg13g2_pr/inductor.sym} 200 0 0 0 {name=LE device=inductor spiceprefix=X w=3.0e-6 s=2.1e-6 d=22.0e-6 nr_r=1 m=1 lead=1.62e-12 rlead=0.07333 clead_p=2.591e-16 clead_m=2.591e-16 format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r lead=@lead rlead=@rlead clead_p=@clead_p clead_m=@clead_m m=@m"}
C {lab_pin.sym} 200 -30 0 0 {name=llep lab=emit}
C {lab_pin.sym} 200 30 0 0 {name=llem lab=gnd}
C {lab_pin.sym} 230 30 0 1 {name=lles lab=gnd}
