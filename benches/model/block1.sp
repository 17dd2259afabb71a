pyrstag model bench: input MCR and stage 1, loaded by the rest of the chain
.include @HEADER@
.include @NETLIST@
.include @PARAMS@

* supplies, one collector source a stage
vvcc vcc 0 {vdd}
vvcc1 vcc1 0 {vdd}
vvcc2 vcc2 0 {vdd}
vvcc3 vcc3 0 {vdd}

* base lines and replica nodes at the bias block's operating point
vvb1 vb1 0 {vbase1}
vvb2 vb2 0 {vbase2}
vvb3 vb3 0 {vbase3}
vrep1 rep1 0 {vrep1}
vrep2 rep2 0 {vrep2}
vrep3 rep3 0 {vrep3}

* 28 GHz from 50 ohm, its open-circuit amplitude rising ramp_db in dB to the peak set below
* over ramp_time after a linear start of ramp_start
benvelope ramp 0 v = v(peak) * exp(({ramp_db} / 20 * ln(10)) * (max(time, {ramp_start}) / {ramp_time} - 1)) * min(time / {ramp_start}, 1)
rramp ramp 0 1meg
vpeak peak 0 dc 1
bsource drive 0 v = v(ramp) * sin(2 * pi * 28e9 * time)
vac source drive dc 0 ac 1
rsource source rfin 50

* block 1
xmcr1 rfin b1p b1n vb1 0 pa_mcr1
xstage1 b1p b1n c1p c1n vb1 rep1 vcc 0 pa_stage1

* load: the rest of the chain into 50 ohm
xmcr2 c1p c1n b2p b2n vcc1 vb2 0 ct2 pa_mcr2
xstage2 b2p b2n c2p c2n vb2 rep2 vcc 0 pa_stage2
xmcr3 c2p c2n b3p b3n vcc2 vb3 0 ct3 pa_mcr3
xstage3 b3p b3n c3p c3n vb3 rep3 vcc 0 tail3 rtail3 pa_stage3
xmcr4 c3p c3n rfout vcc3 0 pa_mcr4
rload rfout 0 50

* RF wire loads
xw_rfin rfin 0 cparasitic c=10f
xw_b1p b1p 0 cparasitic c=4f
xw_b1n b1n 0 cparasitic c=4f
xw_c1p c1p 0 cparasitic c=4f
xw_c1n c1n 0 cparasitic c=4f
xw_b2p b2p 0 cparasitic c=5f
xw_b2n b2n 0 cparasitic c=5f
xw_c2p c2p 0 cparasitic c=5f
xw_c2n c2n 0 cparasitic c=5f
xw_rfout rfout 0 cparasitic c=10f

* start the operating point at the bias: at slow_hot a singular first try left every
* later time step about 17 times slower
.nodeset v(b1p)={vbase1} v(b1n)={vbase1} v(c1p)={vdd} v(c1n)={vdd}
+ v(b2p)={vbase2} v(b2n)={vbase2} v(c2p)={vdd} v(c2n)={vdd}
+ v(b3p)={vbase3} v(b3n)={vbase3} v(c3p)={vdd} v(c3n)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain and delay
ac lin 3 27.9e9 28.1e9
let gain = (v(c1p) - v(c1n)) / (v(source) / 2)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata block_ac.txt gain_re gain_im
* the bench's first pass reads this small-signal gain alone and ends here
@AC_ONLY@

* source amplitude that takes the block input to input_peak, from the small-signal ratio
let input_ratio = mag((v(source) / 2)) / mag((v(source)))
let ratio_28g = input_ratio[1]
let peak_emf = @INPUT_PEAK@ / ratio_28g
echo "input ratio at 28 GHz $&ratio_28g"
alter vpeak dc = $&peak_emf

* ramp
save v(source) v(c1p) v(c1n) i(vvcc1) i(vvb1)
tran @STEP@ @RAMP_TIME@ 0 @STEP@
let vin = v(source) / 2
let vout = v(c1p) - v(c1n)
let icc = -i(vvcc1)
let ib = -i(vvb1)
wrdata block.txt vin vout icc ib
.endc
.end
