* pyrstag bias servo loop gain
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

* the top level's core, each servo loop opened at the non-inverting input
xdut rfin rfout vcc vddb 0 iref en trim2 trim1 trim0 rep1 rep2 rep3 vb1 vb2 vb3 ib1 ib2 ib3 en_op enb_op pre pyrstag_core
xservo1 inp1 vcc vb1 ib1 en_op enb_op vddb 0 pre pa_servo
xservo2 inp2 vcc vb2 ib2 en_op enb_op vddb 0 pre pa_servo
xservo3 inp3 vcc vb3 ib3 en_op enb_op vddb 0 pre pa_servo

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

* 50 ohm ports
rsource rfin 0 50
rload rfout 0 50

* start the operating point near the regulated state
.nodeset v(vb1)=0.88 v(vb2)=0.88 v(vb3)=0.9 v(rep1)={vdd} v(rep2)={vdd} v(rep3)={vdd}
+ v(inp1)={vdd} v(inp2)={vdd} v(inp3)={vdd}

.control
set num_threads=1
op
let rep1_mv = 1000*(v(rep1)-v(vcc))
let rep2_mv = 1000*(v(rep2)-v(vcc))
let rep3_mv = 1000*(v(rep3)-v(vcc))
print rep1_mv rep2_mv rep3_mv v(vb1) v(vb2) v(vb3)

* measure each loop with its own injection
save v(rep1) v(inp1) v(rep2) v(inp2) v(rep3) v(inp3)
foreach loop 1 2 3
  alter vinject$loop ac = 1
  ac dec 40 10 10g
  let gain = mag(-v(rep$loop)/v(inp$loop))
  let phase = 180/pi*cph(-v(rep$loop)/v(inp$loop))
  meas ac dc_gain$loop find gain at=10
  meas ac ugf$loop when gain=1 fall=1
  meas ac phase_ugf$loop find phase at=ugf$loop
  alter vinject$loop ac = 0
  let pm = 180 + phase_ugf$loop
  let ugf_mhz = ugf$loop/1e6
  let dc_db = 20*log10(dc_gain$loop)
  set pm$loop = "$&pm"
  set ugf$loop = "$&ugf_mhz"
  set dc$loop = "$&dc_db"
end

* report margins; a loop without a crossing leaves its value unset and voids the run
let pm1_deg = $pm1
let pm2_deg = $pm2
let pm3_deg = $pm3
let ugf1_mhz = $ugf1
let ugf2_mhz = $ugf2
let ugf3_mhz = $ugf3
let dc_gain1_db = $dc1
let dc_gain2_db = $dc2
let dc_gain3_db = $dc3
compose margins values $pm1 $pm2 $pm3
let pm_deg = vecmin(margins)
print pm1_deg pm2_deg pm3_deg ugf1_mhz ugf2_mhz ugf3_mhz dc_gain1_db dc_gain2_db dc_gain3_db
print pm_deg
.endc
.end
