pyrstag single-drive transient at 28 GHz
.include design/pyrstag.spice
.include benches/fixture.spice

* enable from a vddb CMOS driver
ven en_drive 0 {vddb}
ren en_drive en 1k

* 50 ohm source and load, with a second source in series that steps the drive
vin source step dc 0 ac 1 sin(0 0.01 28e9)
vstep step 0 dc 0 sin(0 0 28e9 1n)
rsource source rfin 50
rload rfout 0 50

* Hold each MCR centre tap and the drive detector's mirror node at their driven
* values while the transient's operating point is found, so that every servo starts
* out supplying the driven base current and taking the driven boost, and not from
* rest (it would take hundreds of ns to get there).
* The limiter's output (MO's gate) is held too, at rest below its limit and at its
* search's value above it (see the presets below).
.param drive_tap1=0 drive_tap2=0 drive_tap3=0 drive_detector=0 drive_limit=0
.ic v(xdut.xcore.xmcr1.ct)={drive_tap1} v(xdut.xcore.ct2)={drive_tap2} v(xdut.xcore.ct3)={drive_tap3}
+ v(xdut.det)={drive_detector} v(xdut.limit)={drive_limit}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Drive settings, each of which a run may set with ngspice -D NAME=VALUE: the drive
* raised beyond the 6 dBm drive (dB), a step of the drive 1 ns into the judged run
* (dB), the judged run's step, length and record, and the number of preset runs after
* the first. The bench uses the defaults.
if $?drive_raise_db = 0
  set drive_raise_db = 0
end
if $?drive_step_db = 0
  set drive_step_db = 0
end
if $?drive_tstep = 0
  set drive_tstep = 0.5p
end
if $?drive_stop = 0
  set drive_stop = 4n
end
if $?drive_record = 0
  set drive_record = 2n
end
if $?detector_step = 0
  set detector_step = 0
end
if $?drive_passes = 0
  set drive_passes = 4
end

* Scale MPS, which feeds the detector's subtraction into its mirror node, by
* 1 + detector_step in every driven run: a small current step into that node, from
* which the boost loop's gain is taken. Each reset restores the device, so the scale
* is set again after it, and the undriven operating points keep MPS as drawn.
let subtraction = 1 + $detector_step
set subtraction = "$&subtraction"

* small-signal gain at 28 GHz
save v(source) v(rfout)
ac lin 3 27.9e9 28.1e9
let s21db = db(2 * v(rfout) / v(source))
meas ac gss find s21db at=28e9
wrdata drive_ac.txt s21db

* available input 6 dBm - G_ss + 1 dB into 50 ohm, raised by drive_raise_db
let pav = 1e-3 * 10 ^ ((6 - gss + 1 + $drive_raise_db) / 10)
let amplitude = sqrt(8 * 50 * pav)
set amplitude = "$&amplitude"
let stepped = amplitude * (10 ^ ($drive_step_db / 20) - 1)
set stepped = "$&stepped"

* base lines and centre taps at rest
save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.xmcr1.ct) v(xdut.xcore.ct2) v(xdut.xcore.ct3) v(xdut.det) v(xdut.limit)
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
let limit_rest = v(xdut.limit)
set limit_rest = "$&limit_rest"
alterparam drive_limit = $&limit_rest
reset

* Find the centre-tap drops and the detector's mirror node under drive with free
* steps, once from rest at reltol 1e-3 and four times from the last presets at the
* deck's reltol. Each drop grows with its base line while the servo restores it, and
* a preset run takes out only a half to two thirds of the error, so the last two
* runs are extrapolated to where each preset would stop moving. The extrapolation
* still falls short by about a fifth of its step, and with three preset runs the
* taps left about 0.06 dB of gain to come at slow_cold. The mirror node follows the
* drops through the stage-2 swing and is extrapolated with them. It must come from
* the deck's reltol: read at 1e-3 it left the boost a few uA off, and the servos
* then drifted by 0.1 mV/ns through the judged run.
* The presets are the entries of the vectors now, last and older, kept in the const
* plot so that they outlive every run: the drops of MCR1, MCR2 and MCR3, then the
* mirror node. A further preset needs its .ic, its measure in the loop and its
* alterparam in the loop and after it.
*
* Above its limit the limiter's loop (0.3 to 1.5 MHz) moves its output only a few mV in
* a preset run, so its output is not extrapolated but searched: each run measures the
* comparator's input (the divided main-tail drop less the replica-tail drop, positive
* above the limit) at the output's preset, and the next preset comes from the bracket
* of the highest output still above the limit and the lowest one found below it, by
* false position held within the bracket's middle 80%. Until a run finds the
* comparator below the limit, the output steps down from rest by 0.35 V, where MO
* starts to conduct, then by 0.1 V. Below the limit, where MO is off, the output stays
* at rest and the runs are those of the taps and the mirror node alone.
set nostepsizelimit
setplot const
let pass = 0
let limit_now = $limit_rest
let limit_high = $limit_rest
let error_high = 0
let limit_low = 0
let error_low = 0
let have_low = 0
let runs = $drive_passes + 1
set runs = "$&runs"
repeat $runs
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
    alterparam drive_limit = $&limit_now
    reset
  end
  alter @vin[sin] = [ 0 $amplitude 28e9 ]
  alter @n.xdut.xcore.xboost.xmps.nsg13_lv_pmos[mult] = $subtraction
  alter @vstep[sin] = [ 0 0 28e9 1n ]
  save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.xmcr1.ct) v(xdut.xcore.ct2) v(xdut.xcore.ct3) v(xdut.det) v(xdut.xlimit.tdiv) v(xdut.rtail3)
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
  let comparator = v(xdut.xlimit.tdiv) - v(xdut.rtail3)
  meas tran settle5 avg comparator from=$settle_from
  set found = "( $&settle1 ) ( $&settle2 ) ( $&settle3 ) ( $&settle4 )"
  set comparator_mean = "$&settle5"
  setplot const
  compose now values $found
  let error_now = $comparator_mean
  let active = (error_now gt 0) or (limit_now lt $limit_rest - 1e-3)
  if active
    if error_now gt 0
      let limit_high = limit_now
      let error_high = error_now
    else
      let limit_low = limit_now
      let error_low = error_now
      let have_low = 1
    end
    if have_low
      let share = error_high / (error_high - error_low)
      let share = share + (0.1 - share) * (share lt 0.1)
      let share = share + (0.9 - share) * (share gt 0.9)
      let limit_now = limit_high - share * (limit_high - limit_low)
    else
      let down = 0.1 + 0.25 * (limit_high gt $limit_rest - 1e-3)
      let limit_now = limit_high - down
      let limit_now = limit_now * (limit_now gt 0)
    end
  end
  print pass error_now limit_now
  if pass = 0
    let last = now
  end
  let pass = pass + 1
end
unset nostepsizelimit

* Preset each node to its extrapolated value. The ratio of the last two changes is
* kept within 0 to 0.8 so that a preset that has already stopped moving, or a noisy
* one, is not pushed away.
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
alterparam drive_limit = $&limit_now
print ratio now target
print preset1 preset2 preset3 preset4 limit_now
reset

* judged drive at 0.5 ps from the preset operating point, last 2 ns recorded
alter @vin[sin] = [ 0 $amplitude 28e9 ]
alter @n.xdut.xcore.xboost.xmps.nsg13_lv_pmos[mult] = $subtraction
alter @vstep[sin] = [ 0 $stepped 28e9 1n ]
let record_start = $drive_stop - $drive_record
set record_start = "$&record_start"
save @r.xdut.xcore.xmcr4.xtf1.rp1[i] @r.xdut.xcore.xmcr4.xtf1.rp2[i] v(source) v(rfout) v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.xcore.xmcr1.ct) v(xdut.xcore.ct2) v(xdut.xcore.ct3) v(xdut.det) v(xdut.xcore.c1p) v(xdut.xcore.c1n) v(xdut.rep1) v(xdut.xcore.xstage1.tail) v(xdut.xcore.xstage1.rtail) v(xdut.xcore.c2p) v(xdut.xcore.c2n) v(xdut.rep2) v(xdut.xcore.xstage2.tail) v(xdut.xcore.xstage2.rtail) v(xdut.xcore.c3p) v(xdut.xcore.c3n) v(xdut.rep3) v(xdut.tail3) v(xdut.rtail3) v(xdut.xlimit.tdiv) v(xdut.limit)
+ @q.xdut.xcore.xboost.xqp1.qnpn13g2[ic] @q.xdut.xcore.xboost.xqp2.qnpn13g2[ic] @q.xdut.xcore.xboost.xqn1.qnpn13g2[ic]
+ @q.xdut.xcore.xboost.xqn2.qnpn13g2[ic] @n.xdut.xcore.xboost.xmps.nsg13_lv_pmos[ids]
tran $drive_tstep $drive_stop $record_start $drive_tstep
* collector-emitter voltage of every HBT group
let vce_s1p = v(xdut.xcore.c1p) - v(xdut.xcore.xstage1.tail)
let vce_s1n = v(xdut.xcore.c1n) - v(xdut.xcore.xstage1.tail)
let vce_s1r = v(xdut.rep1) - v(xdut.xcore.xstage1.rtail)
let vce_s2p = v(xdut.xcore.c2p) - v(xdut.xcore.xstage2.tail)
let vce_s2n = v(xdut.xcore.c2n) - v(xdut.xcore.xstage2.tail)
let vce_s2r = v(xdut.rep2) - v(xdut.xcore.xstage2.rtail)
let vce_s3p = v(xdut.xcore.c3p) - v(xdut.tail3)
let vce_s3n = v(xdut.xcore.c3n) - v(xdut.tail3)
let vce_s3r = v(xdut.rep3) - v(xdut.rtail3)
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
* centre taps and the detector's mirror node, for the drift checks
let tap1 = v(xdut.xcore.xmcr1.ct)
let tap2 = v(xdut.xcore.ct2)
let tap3 = v(xdut.xcore.ct3)
let det = v(xdut.det)
* detector pair and subtraction currents, for the boost loop's gain
let ipair = @q.xdut.xcore.xboost.xqp1.qnpn13g2[ic] + @q.xdut.xcore.xboost.xqp2.qnpn13g2[ic] + @q.xdut.xcore.xboost.xqn1.qnpn13g2[ic] + @q.xdut.xcore.xboost.xqn2.qnpn13g2[ic]
let imps = @n.xdut.xcore.xboost.xmps.nsg13_lv_pmos[ids]
* the limiter's comparator input (positive above the limit) and its output
let comparator = v(xdut.xlimit.tdiv) - v(xdut.rtail3)
let limit = v(xdut.limit)
wrdata drive.txt vsrc vout vc3p vc3n ic3p ic3n vce_s1p vce_s1n vce_s1r vce_s2p vce_s2n vce_s2r vce_s3p vce_s3n vce_s3r vb1 vb2 vb3 rest1 rest2 rest3 tap1 tap2 tap3 det ipair imps comparator limit
.endc
.end
