noise bench, written by aalna views from templates/lna_noise.sp.j2, design/lna.sizes.toml and specs/lna.toml
* The whole LNA as in the sp bench, with its K lines, driven from a noiseless 50 ohm source and loaded by a
* noiseless 50 ohm resistor. The LNA holds its own DC blocks, so source and load connect straight to in and out.
* .noise runs over the band of specs/lna.toml, 36 points with both edges, and writes the
* input-referred and output noise to lna_noise.raw. The post script (python -m aalna.post lna-noise) adds
* 4kT0 50 ohm with T0 = 290 K for the source, because a resistor at temp=16.85 is not a 290 K source in
* ngspice 45 (design review W4), and prints nf_max_db, the highest NF over the band, at nf_max_ghz.
* With one point a summary, .noise also keeps each noise generator's output noise. The deck writes the RBP
* thermal noise of stage 1's Q1 (every instance of it in lna_q1core, which ngspice 45 places across RE), and
* the post script prints nf_rbp_share, its output noise power over the total output noise power at nf_max_ghz.
* The source is noiseless, so that total is the LNA's own noise and the share is the RBP part of F - 1.

vdd vdd 0 {vdd}
vin src 0 dc 0 ac 1
rsrc src in 50 noisy=0
rload out 0 50 noisy=0
xdut in out vdd 0 lna
klb_le l.xdut.xstage1.xlb.l1 l.xdut.xstage1.xle.l1 -0.0090
k_l1_l2 l.xdut.xl1.l1 l.xdut.xl2.l1 -0.4074
k_l1_l3 l.xdut.xl1.l1 l.xdut.xl3.l1 -0.3429
k_l1_lt l.xdut.xl1.l1 l.xdut.xlt.l1 -0.0108
k_l2_l3 l.xdut.xl2.l1 l.xdut.xl3.l1 0.2397
k_l2_lt l.xdut.xl2.l1 l.xdut.xlt.l1 0.0202
k_l3_lt l.xdut.xl3.l1 l.xdut.xlt.l1 0.0065
cwind_l3_l1_0 xdut.n3 vdd 3.66e-15
cwind_l3_l1_1 0 xdut.out1 3.66e-15
cwind_l1_l2_0 vdd xdut.cold 7.45e-15
cwind_l1_l2_1 xdut.out1 xdut.base2 7.45e-15

.control
set num_threads=1
noise v(out) vin lin 36 17.7e9 21.2e9 1
setplot noise1
write lna_noise.raw inoise_spectrum onoise_spectrum onoise_q.xdut.xstage1.xcore1.xq1_0.qnpn13g2_rbp onoise_q.xdut.xstage1.xcore1.xq1_1.qnpn13g2_rbp
.endc
.end
