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

* No .nodeset beyond the fixture's: one on the stages' bases and collectors made every
* preset run after the first factor its matrix about five times as long at slow_hot.

* Hold each MCR centre tap and the drive detector's mirror node at their driven
* values while the transient's operating point is found, as the drive bench does,
* so that the servos start out supplying the driven base currents.
.param drive_tap1=0 drive_tap2=0 drive_tap3=0 drive_detector=0
.ic v(xdut.xcore.xmcr1.ct)={drive_tap1} v(xdut.xcore.ct2)={drive_tap2} v(xdut.xcore.ct3)={drive_tap3}
+ v(xdut.det)={drive_detector}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* base lines and centre taps at rest
save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.xmcr1.ct) v(xdut.xcore.ct2) v(xdut.xcore.ct3) v(xdut.det)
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
let detector = v(xdut.det)
alterparam drive_detector = $&detector
reset

* Find the centre-tap drops and the detector's mirror node under drive, and extrapolate
* them, as the drive bench does. The presets are the entries of the vectors now, last
* and older in the const plot (the drops of MCR1, MCR2 and MCR3, then the mirror node).
set nostepsizelimit
setplot const
let pass = 0
repeat 5
  if pass > 0
    let older = last
    let last = now
    let preset1 = $rest1 - now[0]
    let preset2 = $rest2 - now[1]
    let preset3 = $rest3 - now[2]
    let preset4 = now[3]
    alterparam drive_tap1 = $&preset1
    alterparam drive_tap2 = $&preset2
    alterparam drive_tap3 = $&preset3
    alterparam drive_detector = $&preset4
    reset
  end
  save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.xmcr1.ct) v(xdut.xcore.ct2) v(xdut.xcore.ct3) v(xdut.det)
  if pass = 0
    option reltol=1e-3
    tran 1p 10n 9n
    set settle_from = 9n
  else
    tran 1p 8n 7n
    set settle_from = 7n
  end
  let found1 = v(xdut.vb1) - v(xdut.xcore.xmcr1.ct)
  let found2 = v(xdut.vb2) - v(xdut.xcore.ct2)
  let found3 = v(xdut.vb3) - v(xdut.xcore.ct3)
  let found4 = v(xdut.det)
  meas tran settle1 avg found1 from=$settle_from
  meas tran settle2 avg found2 from=$settle_from
  meas tran settle3 avg found3 from=$settle_from
  meas tran settle4 avg found4 from=$settle_from
  set found = "( $&settle1 ) ( $&settle2 ) ( $&settle3 ) ( $&settle4 )"
  setplot const
  compose now values $found
  if pass = 0
    let last = now
  end
  let pass = pass + 1
end
unset nostepsizelimit

* preset each node to its extrapolated value
let change = last - older
let usable = abs(change) gt 1e-7
let ratio = usable * (now - last) / (change + 1 - usable)
let ratio = ratio * (ratio gt 0)
let ratio = ratio + (0.8 - ratio) * (ratio gt 0.8)
let target = now + (now - last) * ratio / (1 - ratio)
let preset1 = $rest1 - target[0]
let preset2 = $rest2 - target[1]
let preset3 = $rest3 - target[2]
let preset4 = target[3]
alterparam drive_tap1 = $&preset1
alterparam drive_tap2 = $&preset2
alterparam drive_tap3 = $&preset3
alterparam drive_detector = $&preset4
print ratio now target
print preset1 preset2 preset3 preset4
reset

* judged drive at 0.5 ps from the preset operating point, last 2 ns recorded
save v(source) v(rfout) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.xmcr1.ct) v(xdut.xcore.ct2) v(xdut.xcore.ct3) v(xdut.det)
tran 0.5p 4n 2n 0.5p
let vsrc = v(source)
let vout = v(rfout)
let vb1 = v(xdut.vb1)
let vb2 = v(xdut.vb2)
let vb3 = v(xdut.vb3)
let rest1 = 0 * vb1 + $rest1
let rest2 = 0 * vb2 + $rest2
let rest3 = 0 * vb3 + $rest3
let tap1 = v(xdut.xcore.xmcr1.ct)
let tap2 = v(xdut.xcore.ct2)
let tap3 = v(xdut.xcore.ct3)
let det = v(xdut.det)
wrdata chain_drive.txt vsrc vout vb1 vb2 vb3 rest1 rest2 rest3 tap1 tap2 tap3 det
.endc
.end
