* written by aalna/passives.py (model_text), lumped coils for the SG13G2 inductor and inductor3
* symbols. L is the modified Wheeler value of an octagonal spiral (Mohan et al., IEEE JSSC 1999)
* with d the inner diameter across flats, and R = 2 pi 20 GHz L / 12.
* Substrate and winding capacitance come from the extraction, so the substrate pin is left open.
* lead is the inductance of the coil's own leads, which the project's extraction sets and a schematic
* leaves at zero.

.subckt inductor p m b w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 lead=0
.param dout={d+2*nr_r*w+2*(nr_r-1)*s}
.param mu0=1.2566370614e-06
.param lcoil={2.25*mu0*nr_r*nr_r*(dout+d)/2/(1+3.55*(dout-d)/(dout+d))}
.param rcoil={6.2831853072*20e9/12*lcoil}
l1 p mid {lcoil+lead}
r1 mid m {rcoil}
.ends inductor

* The halves LA-LC and LC-LB share the Wheeler total between LA and LB, so each is
* L/(2(1+k)) with k=0.6. The filament model of aalna/passives.py gives 0.52 to 0.67
* for two-turn coils of d 26 to 150 um, and only the centre-tap inductances depend on k.
.subckt inductor3 LA LC LB B w=2e-6 s=2.1e-6 d=25.84e-6 nr_r=2
.param dout={d+2*nr_r*w+2*(nr_r-1)*s}
.param mu0=1.2566370614e-06
.param lcoil={2.25*mu0*nr_r*nr_r*(dout+d)/2/(1+3.55*(dout-d)/(dout+d))}
.param lhalf={lcoil/(2*(1+0.6))}
.param rhalf={6.2831853072*20e9/12*lcoil/2}
l1 LA mid1 {lhalf}
r1 mid1 LC {rhalf}
l2 LC mid2 {lhalf}
r2 mid2 LB {rhalf}
k12 l1 l2 0.6
.ends inductor3
