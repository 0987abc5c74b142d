# a fixed set of core sizes for the views tests (one Nx=8 Q1, three Nx=8 Q2)

[lna_q1core]
step = "hand estimate"
ic_ma = 5.0
q1_nx = 8
q1_instances = 1
q2_nx = 8
q2_instances = 3
rb_w_um = 0.5
rb_l_um = 3.6
ccas_w_um = 35.0
ccas_l_um = 35.0
reason = """
A probe of one npn13G2 emitter (Nx=1, VCE 1.0 V, typical model, 27 C) put peak fT of 417 GHz at 2.5 mA.
The noise optimum at 20 GHz of a SiGe HBT lies near a quarter of the peak-fT current density, so stage 1 runs
0.625 mA per emitter (fT about 320 GHz on the same probe), and the 5 mA of stage 1 in the current budget gives
8 emitters in one Nx=8 device. Q2 has three times the emitter area of Q1 (three Nx=8 devices) so that its VBE
is about 28 mV lower, which moves the headroom deficit at slow_cold onto Q2. The base feed rppd of 0.5 x 3.6 um
(2.0 kohm) adds about 50/2000 of the source noise power, near 0.1 dB of NF. The cascode base decoupling of
35 x 35 um cap_cmim (1.84 pF at 1.5 fF/um2) is 4.3 ohm at 20 GHz.
"""

[lna_tin]
step = "fixed case"
lb_turns = 1
lb_d_um = 99.0
lb_w_um = 5.0
lb_s_um = 2.1
le_d_um = 30.0
le_w_um = 5.0
placement = "under"
le_leads = "down"
le_emit_lead = "left"
le_gap_um = 10.0

# stage 2 (two Nx=4 Q1, six Nx=4 Q2), with numbers unlike those of lna_q1core so that an edit finds one line
[lna_q2core]
step = "fixed case of stage 2"
ic_ma = 2.5
q1_nx = 4
q1_instances = 2
q2_nx = 4
q2_instances = 6
rb_w_um = 0.6
rb_l_um = 3.2
ccas_w_um = 30.0
ccas_l_um = 30.0

# the interstage at the placeholder sizes of the first [lna_itx] table, two turns of L2
[lna_itx]
step = "fixed case of the interstage"
l1_d_um = 130.0
l1_w_um = 5.0
l1_out_lead = "left"
l2_turns = 2
l2_w_um = 4.0
l2_s_um = 2.1
l2_base_lead = "left"
l3_w_um = 5.0
l3_cap_lead = "right"
gap_um = 7.0
c3_w_um = 9.3
c3_l_um = 9.3
cdec_w_um = 35.0
cdec_l_um = 35.0
lt_d_um = 40.0
lt_w_um = 5.0
lt_emit_lead = "left"
ct_w_um = 18.0
ct_l_um = 18.0
tank_gap_um = 20.0

# the bias cell at sizes near those of the design, each line unlike any other in this file
[lna_bias]
step = "fixed case of the bias cell"
finger_w_um = 4.5
mirror_l_um = 2.5
ref_fingers = 1
bias1_fingers = 11
bias2_fingers = 29
cas_fingers = 5
ref_w_um = 0.9
ref_l_um = 55.0
ref_segments = 2
feed_w_um = 0.6
feed1_l_um = 60.0
feed1_segments = 4
feed2_l_um = 32.0
feed2_segments = 2
stack_nx = 2
cap_w_um = 28.0
cap_l_um = 28.0

# the output match of the first [lna_match] table
[lna_match]
step = "fixed case of the output match"
lout_d_um = 320.0
lout_w_um = 4.0
cout_um = 6.0
cin_um = 35.0
pad_w_um = 0.5
pad_l_um = 11.0

[lna_load]
step = "fixed case of the shunt load"
w_um = 2.0
l_um = 7.45
ohm = 1000.0
