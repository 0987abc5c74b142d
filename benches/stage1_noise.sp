stage1 noise bench, written by aalna views from templates/stage1_noise.sp.j2, design/lna.sizes.toml and specs/lna.toml
* Stage 1 as in the sp bench, driven from a noiseless 50 ohm source and loaded by a noiseless 50 ohm
* resistor. The input-referred noise over the band goes to stage1_noise.raw, and the post script adds
* 4kT0 50 ohm for the source, because a resistor at temp=16.85 is not a 290 K source in ngspice 45.

vdd vdd 0 {vdd}
lchoke vdd out 10n

iref vdd ref 0.30625m
xqr ref rbase 0 0 npn13G2 Nx=1
xrr vbias rbase 0 rppd w=0.5e-6 l=61.687e-6 b=0 m=1
ebuf vbias 0 ref 0 1

rcas vdd vcas 470
xqc1 vcas vcas stack 0 npn13G2 Nx=1
xqc2 stack stack 0 0 npn13G2 Nx=1

vin src 0 dc 0 ac 1
rsrc src srcb 50 noisy=0
cblock1 srcb rfin 10p
cblock2 out load 10p
rload load 0 50 noisy=0

xdut rfin out vcas vbias 0 lna_stage1
ktin l.xdut.xlb.l1 l.xdut.xle.l1 -0.0090

.control
set num_threads=1
noise v(load) vin lin 36 17.7e9 21.2e9
setplot noise1
write stage1_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
