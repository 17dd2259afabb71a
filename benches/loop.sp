* pyrstag bias servo and current limiter loop gains
.include design/pyrstag.spice

* supplies and bias inputs
vcc vcc 0 {vdd}
vddb vddb 0 {vddb}
iref vddb iref 20u
ren en_pin en 1k
ven en_pin 0 {vddb}
rtrim2 trim2_pin trim2 1k
vtrim2 trim2_pin 0 {vddb}
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* the top level's core, each servo loop opened at the non-inverting input and the
* limiter's loop between its comparator and the gate of its output device
xdut rfin rfout vcc vddb 0 iref en trim2 trim1 trim0 rep1 rep2 rep3 vb1 vb2 vb3 ib1 ib2 ib3 en_op enb_op pre
+ tail3 rtail3 det pyrstag_core
xservo1 inp1 vcc vb1 ib1 en_op enb_op vddb 0 pre pa_servo
xservo2 inp2 vcc vb2 ib2 en_op enb_op vddb 0 pre pa_servo
xservo3 inp3 vcc vb3 ib3 en_op enb_op vddb 0 pre pa_servo
xlimit tail3 rtail3 det limit_cmp limit_drv ib3 vddb 0 pa_limit

* break: the inductor closes the loop at DC, the capacitor injects above a few Hz
lbreak1 rep1 inp1 1e6
cbreak1 inp1 inject1 1
vinject1 inject1 0 dc 0 ac 0
lbreak2 rep2 inp2 1e6
cbreak2 inp2 inject2 1
vinject2 inject2 0 dc 0 ac 0
lbreak3 rep3 inp3 1e6
cbreak3 inp3 inject3 1
vinject3 inject3 0 dc 0 ac 0
lbreak4 limit_cmp limit_drv 1e6
cbreak4 limit_drv inject4 1
vinject4 inject4 0 dc 0 ac 0

* Pull the detector's mirror node as a heavy drive would, so that without the limiter
* the mirror would run into its clamp and stage 3 far past the limit; the limiter
* then holds stage 3 at its limit and its loop is live.
ipull det 0 dc 0

* 50 ohm ports
rsource rfin 0 50
rload rfout 0 50

* start the operating point near the regulated state
.nodeset v(vb1)=0.88 v(vb2)=0.88 v(vb3)=0.9 v(rep1)={vdd} v(rep2)={vdd} v(rep3)={vdd}
+ v(inp1)={vdd} v(inp2)={vdd} v(inp3)={vdd}

.control
set num_threads=1
save v(rep1) v(inp1) v(rep2) v(inp2) v(rep3) v(inp3) v(limit_cmp) v(limit_drv) v(vcc) v(vb1) v(vb2) v(vb3) v(det)
+ @l.xdut.xmcr4.xtf1.lpa[i] @l.xdut.xmcr4.xtf1.lpb[i]

* idle, then the boost held at the limit
foreach held 0 1
  if $held
    alter ipull dc = 330u
    set case = limit
  else
    set case = idle
  end
  op
  let rep1_mv = 1000*(v(rep1)-v(vcc))
  let rep2_mv = 1000*(v(rep2)-v(vcc))
  let rep3_mv = 1000*(v(rep3)-v(vcc))
  let i3_ma = 1000*(@l.xdut.xmcr4.xtf1.lpb[i] - @l.xdut.xmcr4.xtf1.lpa[i])
  echo "$case:"
  print rep1_mv rep2_mv rep3_mv v(vb1) v(vb2) v(vb3) i3_ma v(det) v(limit_cmp)

  * measure each loop with its own injection; the limiter only with the boost held
  if $held
    set loops = ( 1 2 3 4 )
  else
    set loops = ( 1 2 3 )
  end
  foreach loop $loops
    * open this loop alone: the limiter acts through servo 3's base line, so the
    * servos must stay closed while it is measured, and the limiter while they are
    foreach other 1 2 3 4
      if $other = $loop
        alter lbreak$other = 1e6
        alter cbreak$other = 1
      else
        alter lbreak$other = 1e-9
        alter cbreak$other = 1e-18
      end
    end
    alter vinject$loop ac = 1
    ac dec 40 10 10g
    if $loop = 4
      let gain = mag(-v(limit_cmp)/v(limit_drv))
      let phase = 180/pi*cph(-v(limit_cmp)/v(limit_drv))
    else
      let gain = mag(-v(rep$loop)/v(inp$loop))
      let phase = 180/pi*cph(-v(rep$loop)/v(inp$loop))
    end
    meas ac dc_gain$loop find gain at=10
    meas ac ugf$loop when gain=1 fall=1
    meas ac phase_ugf$loop find phase at=ugf$loop
    alter vinject$loop ac = 0
    let pm = 180 + phase_ugf$loop
    let ugf_mhz = ugf$loop/1e6
    let dc_db = 20*log10(dc_gain$loop)
    set pm_$case$loop = "$&pm"
    set ugf_$case$loop = "$&ugf_mhz"
    set dc_$case$loop = "$&dc_db"
  end
  destroy all
end

* report margins; a loop without a crossing leaves its value unset and voids the run
let pm1_deg = $pm_idle1
let pm2_deg = $pm_idle2
let pm3_deg = $pm_idle3
let pm1_boost_deg = $pm_limit1
let pm2_boost_deg = $pm_limit2
let pm3_boost_deg = $pm_limit3
let pm_limit_deg = $pm_limit4
let ugf1_mhz = $ugf_idle1
let ugf2_mhz = $ugf_idle2
let ugf3_mhz = $ugf_idle3
let ugf1_boost_mhz = $ugf_limit1
let ugf2_boost_mhz = $ugf_limit2
let ugf3_boost_mhz = $ugf_limit3
let ugf_limit_mhz = $ugf_limit4
let dc_gain1_db = $dc_idle1
let dc_gain2_db = $dc_idle2
let dc_gain3_db = $dc_idle3
let dc_gain_limit_db = $dc_limit4
compose margins values $pm_idle1 $pm_idle2 $pm_idle3 $pm_limit1 $pm_limit2 $pm_limit3 $pm_limit4
let pm_deg = vecmin(margins)
print pm1_deg pm2_deg pm3_deg pm1_boost_deg pm2_boost_deg pm3_boost_deg pm_limit_deg
print ugf1_mhz ugf2_mhz ugf3_mhz ugf1_boost_mhz ugf2_boost_mhz ugf3_boost_mhz ugf_limit_mhz
print dc_gain1_db dc_gain2_db dc_gain3_db dc_gain_limit_db
print pm_deg
.endc
.end
