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

* Hold each MCR centre tap and the drive detector's mirror node at their driven
* values while the transient's operating point is found, so that every servo starts
* out supplying the driven base current and taking the driven boost, and not from
* rest (it would take hundreds of ns to get there).
.param drive_tap1=0 drive_tap2=0 drive_tap3=0 drive_detector=0
.ic v(xdut.xcore.xmcr1.ct)={drive_tap1} v(xdut.xcore.ct2)={drive_tap2} v(xdut.xcore.ct3)={drive_tap3}
+ v(xdut.xcore.xboost.det)={drive_detector}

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
set amplitude = "$&amplitude"

* base lines and centre taps at rest
save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.xmcr1.ct) v(xdut.xcore.ct2) v(xdut.xcore.ct3) v(xdut.xcore.xboost.det)
op
let rest1 = v(xdut.vb1)
let rest2 = v(xdut.vb2)
let rest3 = v(xdut.vb3)
set rest1 = "$&rest1"
set rest2 = "$&rest2"
set rest3 = "$&rest3"
let tap1 = v(xdut.xcore.xmcr1.ct)
let tap2 = v(xdut.xcore.ct2)
let tap3 = v(xdut.xcore.ct3)
alterparam drive_tap1 = $&tap1
alterparam drive_tap2 = $&tap2
alterparam drive_tap3 = $&tap3
let detector = v(xdut.xcore.xboost.det)
alterparam drive_detector = $&detector
reset

* Find the centre-tap drops and the detector's mirror node under drive with free
* steps, once from rest at reltol 1e-3 and three times from the last presets at the deck's
* reltol. Each drop grows with its base line while the servo restores it, and a
* preset run takes out only a half to two thirds of the error, so the last two runs
* are extrapolated to where the drop would stop moving. The mirror node must come
* from the deck's reltol: read at 1e-3 it left the boost a few uA off, and the
* servos then drifted by 0.1 mV/ns through the judged run.
alter @vin[sin] = [ 0 $amplitude 28e9 ]
option reltol=1e-3
set nostepsizelimit
save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.xmcr1.ct) v(xdut.xcore.ct2) v(xdut.xcore.ct3) v(xdut.xcore.xboost.det)
tran 1p 10n 9n
let detector = v(xdut.xcore.xboost.det)
meas tran settle_detector avg detector from=9n to=10n
alterparam drive_detector = $&settle_detector
let drop1 = v(xdut.vb1) - v(xdut.xcore.xmcr1.ct)
let drop2 = v(xdut.vb2) - v(xdut.xcore.ct2)
let drop3 = v(xdut.vb3) - v(xdut.xcore.ct3)
meas tran settle_drop1 avg drop1 from=9n to=10n
meas tran settle_drop2 avg drop2 from=9n to=10n
meas tran settle_drop3 avg drop3 from=9n to=10n
set drop1 = "$&settle_drop1"
set drop2 = "$&settle_drop2"
set drop3 = "$&settle_drop3"
set last1 = "$drop1"
set last2 = "$drop2"
set last3 = "$drop3"
repeat 3
  set older1 = "$last1"
  set older2 = "$last2"
  set older3 = "$last3"
  set last1 = "$drop1"
  set last2 = "$drop2"
  set last3 = "$drop3"
  let tap1 = $rest1 - $drop1
  let tap2 = $rest2 - $drop2
  let tap3 = $rest3 - $drop3
  alterparam drive_tap1 = $&tap1
  alterparam drive_tap2 = $&tap2
  alterparam drive_tap3 = $&tap3
  reset
  alter @vin[sin] = [ 0 $amplitude 28e9 ]
  save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.xmcr1.ct) v(xdut.xcore.ct2) v(xdut.xcore.ct3) v(xdut.xcore.xboost.det)
  tran 1p 8n 7n
  let detector = v(xdut.xcore.xboost.det)
  meas tran settle_detector avg detector from=7n to=8n
  alterparam drive_detector = $&settle_detector
  let drop1 = v(xdut.vb1) - v(xdut.xcore.xmcr1.ct)
  let drop2 = v(xdut.vb2) - v(xdut.xcore.ct2)
  let drop3 = v(xdut.vb3) - v(xdut.xcore.ct3)
  meas tran settle_drop1 avg drop1 from=7n to=8n
  meas tran settle_drop2 avg drop2 from=7n to=8n
  meas tran settle_drop3 avg drop3 from=7n to=8n
  set drop1 = "$&settle_drop1"
  set drop2 = "$&settle_drop2"
  set drop3 = "$&settle_drop3"
end
unset nostepsizelimit

* Preset each centre tap to its base line at rest less the extrapolated drop. The
* ratio of the last two changes is kept within 0 to 0.8 so that a drop that has
* already stopped moving, or a noisy one, is not pushed away.
let change1 = $last1 - $older1
let usable1 = abs(change1) gt 1e-7
let ratio1 = usable1 * ($drop1 - $last1) / (change1 + 1 - usable1)
let ratio1 = ratio1 * (ratio1 gt 0)
let ratio1 = ratio1 + (0.8 - ratio1) * (ratio1 gt 0.8)
let tap1 = $rest1 - $drop1 - ($drop1 - $last1) * ratio1 / (1 - ratio1)
let change2 = $last2 - $older2
let usable2 = abs(change2) gt 1e-7
let ratio2 = usable2 * ($drop2 - $last2) / (change2 + 1 - usable2)
let ratio2 = ratio2 * (ratio2 gt 0)
let ratio2 = ratio2 + (0.8 - ratio2) * (ratio2 gt 0.8)
let tap2 = $rest2 - $drop2 - ($drop2 - $last2) * ratio2 / (1 - ratio2)
let change3 = $last3 - $older3
let usable3 = abs(change3) gt 1e-7
let ratio3 = usable3 * ($drop3 - $last3) / (change3 + 1 - usable3)
let ratio3 = ratio3 * (ratio3 gt 0)
let ratio3 = ratio3 + (0.8 - ratio3) * (ratio3 gt 0.8)
let tap3 = $rest3 - $drop3 - ($drop3 - $last3) * ratio3 / (1 - ratio3)
alterparam drive_tap1 = $&tap1
alterparam drive_tap2 = $&tap2
alterparam drive_tap3 = $&tap3
print ratio1 ratio2 ratio3 tap1 tap2 tap3
reset

* judged drive at 0.5 ps from the preset operating point, last 2 ns recorded
alter @vin[sin] = [ 0 $amplitude 28e9 ]
save @r.xdut.xcore.xmcr4.xtf1.rp1[i] @r.xdut.xcore.xmcr4.xtf1.rp2[i] v(source) v(rfout) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.c1p) v(xdut.xcore.c1n) v(xdut.rep1) v(xdut.xcore.xstage1.tail) v(xdut.xcore.xstage1.rtail) v(xdut.xcore.c2p) v(xdut.xcore.c2n) v(xdut.rep2) v(xdut.xcore.xstage2.tail) v(xdut.xcore.xstage2.rtail) v(xdut.xcore.c3p) v(xdut.xcore.c3n) v(xdut.rep3) v(xdut.xcore.xstage3.tail) v(xdut.xcore.xstage3.rtail)
tran 0.5p 4n 2n 0.5p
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
* base lines against their rest values, for the servo check
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let vb3 = v(xdut.vb3)
let rest1 = 0 * vb1 + $rest1
let rest2 = 0 * vb2 + $rest2
let rest3 = 0 * vb3 + $rest3
wrdata drive.txt vsrc vout vc3p vc3n ic3p ic3n vce_s1p vce_s1n vce_s1r vce_s2p vce_s2n vce_s2r vce_s3p vce_s3n vce_s3r vb1 vb2 vb3 rest1 rest2 rest3
.endc
.end
