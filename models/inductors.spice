* written by aalna/passives.py (model_text), lumped coils for the SG13G2 inductor and inductor3
* symbols. L is the modified Wheeler value of an octagonal spiral (Mohan et al., IEEE JSSC 1999)
* with d the inner diameter across flats, and R = 2 pi 20 GHz L / 12.
* The track's own capacitance follows aalna/extract.py (coil_capacitance_f). csub is the TopMetal2
* area (3.233 aF/um2) and fringe (31.175 aF/um) of every turn less the lead slot,
* half at each end to the substrate pin b. cends joins the ends: neighbouring turns face each other
* across s at 227.323 aF / (s + 1.893 um) per um of run, and each pair sees 1/nr_r of the
* coil's voltage. The own extraction writes only what lies outside this model (leads, wiring and the
* capacitance between coils). lead and rlead are the inductance and resistance of the coil's two
* leads in series as drawn, and clead_p and clead_m the capacitance of each lead. The extraction sets
* lead only, because its own elements hold the leads' resistance and capacitance, and a schematic sets
* all four from the drawn cell.

.subckt inductor p m b w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 lead=0 rlead=0 clead_p=0 clead_m=0
.param dout={d+2*nr_r*w+2*(nr_r-1)*s}
.param mu0=1.2566370614e-06
.param lcoil={2.25*mu0*nr_r*nr_r*(dout+d)/2/(1+3.55*(dout-d)/(dout+d))}
.param rcoil={6.2831853072*20e9/12*lcoil}
.param track={6.627416998*(nr_r*(d+w)/2+(w+s)*nr_r*(nr_r-1)/2)}
.param facing={(nr_r-1)*(6.627416998*((d+w)/2+(w+s)*(nr_r-1)/2)-2*(0.914213562*s+0.707106781*w))}
.param csub={(track-s)*(w*3.233e-06+2*3.1175e-11)+2*w*3.1175e-11}
.param cends={2.27323e-16*facing/(s+1.893e-06)/(nr_r*nr_r)}
l1 p mid {lcoil+lead}
r1 mid m {rcoil+rlead}
csub_p p b {csub/2+clead_p}
csub_m m b {csub/2+clead_m}
cends p m {cends}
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
