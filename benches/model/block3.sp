pyrstag model bench: MCR3 and stage 3, loaded by MCR4 and 50 ohm
.include @HEADER@
.include @NETLIST@
.include @PARAMS@

* supplies
vvcc vcc 0 {vdd}
vvcc3 vcc3 0 {vdd}

* base line and replica node at the bias block's operating point
vvb3 vb3 0 {vbase3}
vrep3 rep3 0 {vrep3}

* 28 GHz across the stage-2 collector nodes, from vcc through rsource_side a side, its
* differential open-circuit amplitude rising ramp_db in dB to the peak set below over ramp_time
* after a linear start of ramp_start
benvelope ramp 0 v = v(peak) * exp(({ramp_db} / 20 * ln(10)) * (max(time, {ramp_start}) / {ramp_time} - 1)) * min(time / {ramp_start}, 1)
rramp ramp 0 1meg
vpeak peak 0 dc 1
bsourcep drivep vcc v = 0.5 * v(ramp) * sin(2 * pi * 28e9 * time)
bsourcen driven vcc v = -0.5 * v(ramp) * sin(2 * pi * 28e9 * time)
vacp sourcep drivep dc 0 ac 0.5
vacn sourcen driven dc 0 ac 0.5 180
rsourcep sourcep c2p {rsource_side}
rsourcen sourcen c2n {rsource_side}

* centre-tap current in place of the drive detector's
itap3 0 ct3 dc 0 ac 0

* block 3
xmcr3 c2p c2n b3p b3n vcc vb3 0 ct3 pa_mcr3
xstage3 b3p b3n c3p c3n vb3 rep3 vcc 0 tail3 rtail3 pa_stage3

* load: the output MCR with its balun into 50 ohm
xmcr4 c3p c3n rfout vcc3 0 pa_mcr4
rload rfout 0 50

* RF wire loads
xw_c2p c2p 0 cparasitic c=5f
xw_c2n c2n 0 cparasitic c=5f
xw_rfout rfout 0 cparasitic c=10f

* start the operating point at the bias: at slow_hot a singular first try left every
* later time step about 17 times slower
.nodeset v(b3p)={vbase3} v(b3n)={vbase3} v(c3p)={vdd} v(c3n)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain and delay
ac lin 3 27.9e9 28.1e9
let gain = v(rfout) / (v(c2p) - v(c2n))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata block_ac.txt gain_re gain_im
* the bench's first pass reads this small-signal gain alone and ends here
@AC_ONLY@

* source amplitude that takes the block input to input_peak, from the small-signal ratio
let input_ratio = mag((v(c2p) - v(c2n))) / mag((v(sourcep) - v(sourcen)))
let ratio_28g = input_ratio[1]
let peak_emf = @INPUT_PEAK@ / ratio_28g
echo "input ratio at 28 GHz $&ratio_28g"
alter vpeak dc = $&peak_emf

* small-signal gain and supply current at each centre-tap current
foreach current @TAP_CURRENTS@
  alter itap3 dc = $current
  op
  let itap = $current
  let icc = -i(vvcc3)
  let ib = -i(vvb3)
  wrdata tap_op_{$current}.txt itap icc ib
  ac lin 3 27.9e9 28.1e9
  let gain = v(rfout) / (v(c2p) - v(c2n))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  wrdata tap_ac_{$current}.txt gain_re gain_im
end
alter itap3 dc = 0

* centre-tap impedance, the RF sources off
alter itap3 ac = 1
alter vacp acmag = 0
alter vacn acmag = 0
ac dec 5 1e4 1e9
let tap_re = real(v(ct3))
let tap_im = imag(v(ct3))
wrdata tap_z.txt tap_re tap_im

* ramp
save v(c2p) v(c2n) v(rfout) i(vvcc3) i(vvb3)
tran @STEP@ @RAMP_TIME@ 0 @STEP@
let vin = v(c2p) - v(c2n)
let vout = v(rfout)
let icc = -i(vvcc3)
let ib = -i(vvb3)
wrdata block.txt vin vout icc ib
.endc
.end
