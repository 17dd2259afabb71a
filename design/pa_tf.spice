* pa_tf lumped transformer

* Each winding is two coupled halves around its centre tap. Its loss for
* Q = 15 at 28 GHz is a resistor across a small uncoupled inductor at each
* end, so the DC flows through the inductor and the loss resistor carries
* none. Keep this circuit identical to mcr/network.py.
.subckt pa_tf p1 pc p2 s1 sc s2 l1=300p l2=300p k=0.7
.param q=15 fq=28e9 rdc=0.5 kh=0.4 cwind=30e-6
.param w0={2*3.141592653589793*fq}
.param add1={w0*l1/q-rdc} add2={w0*l2/q-rdc}
.param core1={l1-add1/w0} core2={l2-add2/w0}
.param kx={k*sqrt(l1*l2/(core1*core2))*(1+kh)/2}

* primary
Rp1 p1 po1 {rdc/2}
Rap1 po1 pi1 {add1}
Lap1 po1 pi1 {add1/w0}
Lpa pi1 pc {core1/(2*(1+kh))}
Lpb pc pi2 {core1/(2*(1+kh))}
Lap2 po2 pi2 {add1/w0}
Rap2 po2 pi2 {add1}
Rp2 po2 p2 {rdc/2}
Cwp p1 p2 {cwind*l1}

* secondary
Rs1 s1 so1 {rdc/2}
Ras1 so1 si1 {add2}
Las1 so1 si1 {add2/w0}
Lsa si1 sc {core2/(2*(1+kh))}
Lsb sc si2 {core2/(2*(1+kh))}
Las2 so2 si2 {add2/w0}
Ras2 so2 si2 {add2}
Rs2 so2 s2 {rdc/2}
Cws s1 s2 {cwind*l2}

* coupling
Kp Lpa Lpb {kh}
Ks Lsa Lsb {kh}
Kaa Lpa Lsa {kx}
Kbb Lpb Lsb {kx}
Kab Lpa Lsb {kx}
Kba Lpb Lsa {kx}
.ends pa_tf
