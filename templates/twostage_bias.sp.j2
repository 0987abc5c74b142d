iref vdd ref {{ iref_a }}
xqr ref rbase 0 0 npn13G2 Nx=1
xrr vbias rbase 0 rppd w={{ rb_w }} l={{ rr_l }} b=0 m=1
ebuf vbias 0 ref 0 1

iref2 vdd ref2 {{ iref2_a }}
xqr2 ref2 rbase2 0 0 npn13G2 Nx=1
xrr2 vbias2 rbase2 0 rppd w={{ rb2_w }} l={{ rr2_l }} b=0 m=1
ebuf2 vbias2 0 ref2 0 1

rcas vdd vcas {{ rcas_ohm }}
xqc1 vcas vcas stack 0 npn13G2 Nx=1
xqc2 stack stack 0 0 npn13G2 Nx=1
