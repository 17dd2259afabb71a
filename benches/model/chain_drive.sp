pyrstag model bench: whole chain, one drive at 28 GHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/pyrstag.spice
.include @ROOT@/benches/fixture.spice
.include @PARAMS@

* enable from a vddb CMOS driver
ven en_drive 0 {vddb}
ren en_drive en 1k

* 50 ohm source at the drive that the model sets, and 50 ohm load
vin source 0 dc 0 sin(0 @DRIVE_PEAK@ 28e9)
rsource source rfin 50
rload rfout 0 50

* start the operating point at the bias found by the bias block: at slow_hot a singular
* first try left every later time step several times slower
.nodeset v(xdut.xcore.b1p)={vbase1} v(xdut.xcore.b1n)={vbase1} v(xdut.xcore.c1p)={vdd} v(xdut.xcore.c1n)={vdd}
+ v(xdut.xcore.b2p)={vbase2} v(xdut.xcore.b2n)={vbase2} v(xdut.xcore.c2p)={vdd} v(xdut.xcore.c2n)={vdd}
+ v(xdut.xcore.b3p)={vbase3} v(xdut.xcore.b3n)={vbase3} v(xdut.xcore.c3p)={vdd} v(xdut.xcore.c3n)={vdd}

* Hold each MCR centre tap and the drive detector's mirror node at their driven
* values while the transient's operating point is found, as the drive bench does,
* so that the servos start out supplying the driven base currents.
.param drive_tap1=0 drive_tap2=0 drive_tap3=0 drive_detector=0
.ic v(xdut.xcore.xmcr1.ct)={drive_tap1} v(xdut.xcore.ct2)={drive_tap2} v(xdut.xcore.ct3)={drive_tap3}
+ v(xdut.xcore.xboost.det)={drive_detector}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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

* find the centre-tap drops and the detector's mirror node under drive, as the drive bench does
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

* preset each centre tap to its base line at rest less the extrapolated drop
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
save v(source) v(rfout) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3)
tran 0.5p 4n 2n 0.5p
let vsrc = v(source)
let vout = v(rfout)
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let vb3 = v(xdut.vb3)
let rest1 = 0 * vb1 + $rest1
let rest2 = 0 * vb2 + $rest2
let rest3 = 0 * vb3 + $rest3
wrdata chain_drive.txt vsrc vout vb1 vb2 vb3 rest1 rest2 rest3
.endc
.end
