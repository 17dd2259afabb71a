pyrstag single-drive transient at 28 GHz
.include design/pyrstag.spice
.include benches/fixture.spice

* enable from a vddb CMOS driver
ven en_drive 0 {vddb}
ren en_drive en 1k

* 50 ohm source and load
vin source 0 dc 0 ac 1 sin(0 0.01 28e9)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain at 28 GHz
save v(source) v(rfout)
ac lin 3 27.9e9 28.1e9
let s21db = db(2 * v(rfout) / v(source))
meas ac gss find s21db at=28e9
wrdata drive_ac.txt s21db

* available input 6 dBm - G_ss + 1 dB into 50 ohm
let pav = 1e-3 * 10 ^ ((6 - gss + 1) / 10)
let amplitude = sqrt(8 * 50 * pav)
alter @vin[sin] = [ 0 $&amplitude 28e9 ]

* start from the operating point and record whole cycles
save @r.xdut.xcore.xmcr4.xtf1.rp1[i] @r.xdut.xcore.xmcr4.xtf1.rp2[i] v(source) v(rfout) v(xdut.xcore.c1p) v(xdut.xcore.c1n) v(xdut.rep1) v(xdut.xcore.xstage1.tail) v(xdut.xcore.xstage1.rtail) v(xdut.xcore.c2p) v(xdut.xcore.c2n) v(xdut.rep2) v(xdut.xcore.xstage2.tail) v(xdut.xcore.xstage2.rtail) v(xdut.xcore.c3p) v(xdut.xcore.c3n) v(xdut.rep3) v(xdut.xcore.xstage3.tail) v(xdut.xcore.xstage3.rtail)
tran 0.5p 2.5n 0 0.5p
* collector-emitter voltage of every HBT group
let vce_s1p = v(xdut.xcore.c1p) - v(xdut.xcore.xstage1.tail)
let vce_s1n = v(xdut.xcore.c1n) - v(xdut.xcore.xstage1.tail)
let vce_s1r = v(xdut.rep1) - v(xdut.xcore.xstage1.rtail)
let vce_s2p = v(xdut.xcore.c2p) - v(xdut.xcore.xstage2.tail)
let vce_s2n = v(xdut.xcore.c2n) - v(xdut.xcore.xstage2.tail)
let vce_s2r = v(xdut.rep2) - v(xdut.xcore.xstage2.rtail)
let vce_s3p = v(xdut.xcore.c3p) - v(xdut.xcore.xstage3.tail)
let vce_s3n = v(xdut.xcore.c3n) - v(xdut.xcore.xstage3.tail)
let vce_s3r = v(xdut.rep3) - v(xdut.xcore.xstage3.rtail)
* output transformer input, for its loss with the balun
let vc3p = v(xdut.xcore.c3p)
let vc3n = v(xdut.xcore.c3n)
let ic3p = @r.xdut.xcore.xmcr4.xtf1.rp1[i]
let ic3n = -@r.xdut.xcore.xmcr4.xtf1.rp2[i]
let vsrc = v(source)
let vout = v(rfout)
wrdata drive.txt vsrc vout vc3p vc3n ic3p ic3n vce_s1p vce_s1n vce_s1r vce_s2p vce_s2n vce_s2r vce_s3p vce_s3n vce_s3r
.endc
.end
