iref vdd ref {{ iref_a }}
xqr ref rbase 0 0 npn13G2 Nx=1
xrr vbias rbase 0 rppd w={{ rb_w }} l={{ rr_l }} b=0 m=1
ebuf vbias 0 ref 0 1

rcas vdd vcas {{ rcas_ohm }}
xqc1 vcas vcas stack 0 npn13G2 Nx=1
xqc2 stack stack 0 0 npn13G2 Nx=1
