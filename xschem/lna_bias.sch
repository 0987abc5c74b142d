v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/lna_bias.sch.j2 and design/lna.sizes.toml
}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: sg13_hv mirror, beta-compensated replicas and cascode-base stack, hand sizing from short ngspice runs of lna_bias with both extracted cores at the seven corners, not repeated by aalna size} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vbias1}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vbias2}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP0 model=sg13_hv_pmos w=5e-6 l=2e-6 ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=lMP0s lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=lMP0g lab=ref}
C {lab_pin.sym} 20 -270 0 1 {name=lMP0d lab=ref}
C {lab_pin.sym} 20 -300 0 1 {name=lMP0b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP1 model=sg13_hv_pmos w=60e-6 l=2e-6 ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=lMP1s lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=lMP1g lab=ref}
C {lab_pin.sym} 220 -270 0 1 {name=lMP1d lab=vbias1}
C {lab_pin.sym} 220 -300 0 1 {name=lMP1b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP2 model=sg13_hv_pmos w=155e-6 l=2e-6 ng=31 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=lMP2s lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=lMP2g lab=ref}
C {lab_pin.sym} 420 -270 0 1 {name=lMP2d lab=vbias2}
C {lab_pin.sym} 420 -300 0 1 {name=lMP2b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP3 model=sg13_hv_pmos w=20e-6 l=2e-6 ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=lMP3s lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=lMP3g lab=ref}
C {lab_pin.sym} 620 -270 0 1 {name=lMP3d lab=vcas}
C {lab_pin.sym} 620 -300 0 1 {name=lMP3b lab=vdd}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREF_0 w=1e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lRREF_0p lab=ref}
C {lab_pin.sym} 0 30 0 0 {name=lRREF_0m lab=rref_1}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RREF_1 w=1e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=lRREF_1p lab=rref_1}
C {lab_pin.sym} 0 130 0 0 {name=lRREF_1m lab=gnd}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RF1_0 w=0.5e-6 l=65.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=lRF1_0p lab=vbias1}
C {lab_pin.sym} 200 30 0 0 {name=lRF1_0m lab=rf1_1}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RF1_1 w=0.5e-6 l=65.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=lRF1_1p lab=rf1_1}
C {lab_pin.sym} 200 130 0 0 {name=lRF1_1m lab=rf1_2}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RF1_2 w=0.5e-6 l=65.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=lRF1_2p lab=rf1_2}
C {lab_pin.sym} 200 230 0 0 {name=lRF1_2m lab=rf1_3}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RF1_3 w=0.5e-6 l=65.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=lRF1_3p lab=rf1_3}
C {lab_pin.sym} 200 330 0 0 {name=lRF1_3m lab=base1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF2_0 w=0.5e-6 l=34.94e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=lRF2_0p lab=vbias2}
C {lab_pin.sym} 400 30 0 0 {name=lRF2_0m lab=rf2_1}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RF2_1 w=0.5e-6 l=34.94e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=lRF2_1p lab=rf2_1}
C {lab_pin.sym} 400 130 0 0 {name=lRF2_1m lab=base2}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 1 {name=lQR1c lab=vbias1}
C {lab_pin.sym} -20 500 0 0 {name=lQR1b lab=base1}
C {lab_pin.sym} 20 530 0 1 {name=lQR1e lab=gnd}
C {lab_pin.sym} 20 500 0 1 {name=lQR1s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 470 0 1 {name=lQR2c lab=vbias2}
C {lab_pin.sym} 180 500 0 0 {name=lQR2b lab=base2}
C {lab_pin.sym} 220 530 0 1 {name=lQR2e lab=gnd}
C {lab_pin.sym} 220 500 0 1 {name=lQR2s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 500 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 470 0 1 {name=lQC1c lab=vcas}
C {lab_pin.sym} 380 500 0 0 {name=lQC1b lab=vcas}
C {lab_pin.sym} 420 530 0 1 {name=lQC1e lab=stack}
C {lab_pin.sym} 420 500 0 1 {name=lQC1s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 470 0 1 {name=lQC2c lab=stack}
C {lab_pin.sym} 580 500 0 0 {name=lQC2b lab=stack}
C {lab_pin.sym} 620 530 0 1 {name=lQC2e lab=gnd}
C {lab_pin.sym} 620 500 0 1 {name=lQC2s lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CB1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=lCB1t lab=vbias1}
C {lab_pin.sym} 0 730 0 0 {name=lCB1b lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=CB2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=lCB2t lab=vbias2}
C {lab_pin.sym} 200 730 0 0 {name=lCB2b lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=CCAS model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=lCCASt lab=vcas}
C {lab_pin.sym} 400 730 0 0 {name=lCCASb lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CVDD model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=lCVDDt lab=vdd}
C {lab_pin.sym} 600 730 0 0 {name=lCVDDb lab=gnd}
