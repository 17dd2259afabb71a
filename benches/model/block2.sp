pyrstag model bench: MCR2 and stage 2, loaded by the rest of the chain
.include @HEADER@
.include @NETLIST@
.include @PARAMS@

* supplies, one collector source a stage
vvcc vcc 0 {vdd}
vvcc2 vcc2 0 {vdd}
vvcc3 vcc3 0 {vdd}

* base lines and replica nodes at the bias block's operating point
vvb2 vb2 0 {vbase2}
vvb3 vb3 0 {vbase3}
vrep2 rep2 0 {vrep2}
vrep3 rep3 0 {vrep3}

* 28 GHz across the stage-1 collector nodes, from vcc through rsource_side a side, its
* differential open-circuit amplitude rising ramp_db in dB to the peak set below over ramp_time
* after a linear start of ramp_start
benvelope ramp 0 v = v(peak) * exp(({ramp_db} / 20 * ln(10)) * (max(time, {ramp_start}) / {ramp_time} - 1)) * min(time / {ramp_start}, 1)
rramp ramp 0 1meg
vpeak peak 0 dc 1
bsourcep drivep vcc v = 0.5 * v(ramp) * sin(2 * pi * 28e9 * time)
bsourcen driven vcc v = -0.5 * v(ramp) * sin(2 * pi * 28e9 * time)
vacp sourcep drivep dc 0 ac 0.5
vacn sourcen driven dc 0 ac 0.5 180
rsourcep sourcep c1p {rsource_side}
rsourcen sourcen c1n {rsource_side}

* centre-tap current in place of the drive detector's
itap2 0 ct2 dc 0 ac 0

* block 2
xmcr2 c1p c1n b2p b2n vcc vb2 0 ct2 pa_mcr2
xstage2 b2p b2n c2p c2n vb2 rep2 vcc 0 pa_stage2

* load: the rest of the chain into 50 ohm
xmcr3 c2p c2n b3p b3n vcc2 vb3 0 ct3 pa_mcr3
xstage3 b3p b3n c3p c3n vb3 rep3 vcc 0 tail3 rtail3 pa_stage3
xmcr4 c3p c3n rfout vcc3 0 pa_mcr4
rload rfout 0 50

* RF wire loads
xw_c1p c1p 0 cparasitic c=4f
xw_c1n c1n 0 cparasitic c=4f
xw_b2p b2p 0 cparasitic c=5f
xw_b2n b2n 0 cparasitic c=5f
xw_c2p c2p 0 cparasitic c=5f
xw_c2n c2n 0 cparasitic c=5f
xw_rfout rfout 0 cparasitic c=10f

* start the operating point at the bias: at slow_hot a singular first try left every
* later time step about 17 times slower
.nodeset v(b2p)={vbase2} v(b2n)={vbase2} v(c2p)={vdd} v(c2n)={vdd}
+ v(b3p)={vbase3} v(b3n)={vbase3} v(c3p)={vdd} v(c3n)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain and delay
ac lin 3 27.9e9 28.1e9
let gain = (v(c2p) - v(c2n)) / (v(c1p) - v(c1n))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata block_ac.txt gain_re gain_im
* the bench's first pass reads this small-signal gain alone and ends here
@AC_ONLY@

* source amplitude that takes the block input to input_peak, from the small-signal ratio
let input_ratio = mag((v(c1p) - v(c1n))) / mag((v(sourcep) - v(sourcen)))
let ratio_28g = input_ratio[1]
let peak_emf = @INPUT_PEAK@ / ratio_28g
echo "input ratio at 28 GHz $&ratio_28g"
alter vpeak dc = $&peak_emf

* small-signal gain and supply current at each centre-tap current
foreach current @TAP_CURRENTS@
  alter itap2 dc = $current
  op
  let itap = $current
  let icc = -i(vvcc2)
  let ib = -i(vvb2)
  wrdata tap_op_{$current}.txt itap icc ib
  ac lin 3 27.9e9 28.1e9
  let gain = (v(c2p) - v(c2n)) / (v(c1p) - v(c1n))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  wrdata tap_ac_{$current}.txt gain_re gain_im
end
alter itap2 dc = 0

* centre-tap impedance, the RF sources off
alter itap2 ac = 1
alter vacp acmag = 0
alter vacn acmag = 0
ac dec 5 1e4 1e9
let tap_re = real(v(ct2))
let tap_im = imag(v(ct2))
wrdata tap_z.txt tap_re tap_im

* ramp
save v(c1p) v(c1n) v(c2p) v(c2n) i(vvcc2) i(vvb2)
tran @STEP@ @RAMP_TIME@ 0 @STEP@
let vin = v(c1p) - v(c1n)
let vout = v(c2p) - v(c2n)
let icc = -i(vvcc2)
let ib = -i(vvb2)
wrdata block.txt vin vout icc ib
.endc
.end
