pyrstag drive sweep at 28 GHz
.include design/pyrstag.spice
.include benches/fixture.spice

* enable from a vddb CMOS driver
ven en_drive 0 {vddb}
ren en_drive en 1k

* 28 GHz source ramped from 0 to 0.8 V open-circuit over 10 ns, 50 ohm
vramp ramp 0 pwl(0 0 10n 0.8)
rramp ramp 0 1meg
bsource source 0 v = v(ramp) * sin(2 * pi * 28e9 * time)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
save v(source) v(rfin) v(rfout) v(vcc) v(vddb) i(vvcc) i(vvddb)
tran 0.6p 10n 0 0.6p
let vsrc = v(source)
let vin = v(rfin)
let vout = v(rfout)
let pdc = v(vcc) * (-i(vvcc)) + v(vddb) * (-i(vvddb))
set wr_singlescale
set wr_vecnames
wrdata sweep.txt vsrc vin vout pdc
.endc
.end
