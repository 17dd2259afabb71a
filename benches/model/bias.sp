pyrstag model bench: bias reference with the servos
.include @HEADER@
.include @NETLIST@
.include @PARAMS@

* supplies, one collector source a stage
vvcc vcc 0 {vdd}
vvcc1 vcc1 0 {vdd}
vvcc2 vcc2 0 {vdd}
vvcc3 vcc3 0 {vdd}
vvddb vddb 0 {vddb}

* reference current and trim code 4, as in the chip
iiref vddb iref 20u
rgen vddb iref 100meg
vtrim_high trim_high 0 {vddb}
rtrim2 trim_high trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* en high at the operating point, low from 100 ns to 400 ns, 2 ns edges through 1 kohm
ven en_drive 0 pwl(0 {vddb} 100n {vddb} 102n 0 400n 0 402n {vddb})
ren en_drive en 1k

* bias reference and servos
xbias iref en trim2 trim1 trim0 rep1 rep2 rep3 ib1 ib2 ib3 en_op enb_op vb1 vb2 vb3 vddb 0 vcc pre pa_bias_ref
xservo1 rep1 vcc vb1 ib1 en_op enb_op vddb 0 pre pa_servo
xservo2 rep2 vcc vb2 ib2 en_op enb_op vddb 0 pre pa_servo
xservo3 rep3 vcc vb3 ib3 en_op enb_op vddb 0 pre pa_servo

* stages, each base pair fed through its input MCR's centre-tap resistor and capacitor
xrct1 vb1 ct1 0 rsil w={mcr_rsil_w} l={mcr1_rct_len} m=1 b=0
xcct1 ct1 0 cap_cmim w={mcr1_cct_side} l={mcr1_cct_side} m=1
xstage1 ct1 ct1 vcc1 vcc1 vb1 rep1 vcc 0 pa_stage1
xrct2 vb2 ct2 0 rsil w={mcr_rsil_w} l={mcr2_rct_len} m=1 b=0
xcct2 ct2 0 cap_cmim w={mcr2_cct_side} l={mcr2_cct_side} m=1
xstage2 ct2 ct2 vcc2 vcc2 vb2 rep2 vcc 0 pa_stage2
xrct3 vb3 ct3 0 rsil w={mcr_rsil_w} l={mcr3_rct_len} m=1 b=0
xcct3 ct3 0 cap_cmim w={mcr3_cct_side} l={mcr3_cct_side} m=1
xstage3 ct3 ct3 vcc3 vcc3 vb3 rep3 vcc 0 tail3 rtail3 pa_stage3

* drive detector, undriven, on the stage-2 collector supply, and a sink on its mirror node
xboost vcc2 vcc2 ct2 ct3 ib3 vddb 0 vb3 det pa_boost
idet det 0 dc 0

* stage-3 current limiter on the detector's mirror node
xlimit tail3 rtail3 det limit limit ib3 vddb 0 pa_limit

* base-line and replica wire loads
xw_vb1 vb1 0 cparasitic c=30f
xw_vb2 vb2 0 cparasitic c=40f
xw_vb3 vb3 0 cparasitic c=60f
xw_rep1 rep1 0 cparasitic c=20f
xw_rep2 rep2 0 cparasitic c=20f
xw_rep3 rep3 0 cparasitic c=30f

* start the operating point near the servo's solution
.nodeset v(vb1)=0.85 v(vb2)=0.87 v(vb3)=0.9 v(rep1)={vdd} v(rep2)={vdd} v(rep3)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point with en high
op
let icc1 = -i(vvcc1)
let icc2 = -i(vvcc2)
let icc3 = -i(vvcc3)
let icc0 = -i(vvcc)
let iddb = -i(vvddb)
let vbase1 = v(vb1)
let vbase2 = v(vb2)
let vbase3 = v(vb3)
let vrep1 = v(rep1)
let vrep2 = v(rep2)
let vrep3 = v(rep3)
let vtap2 = v(ct2)
let vtap3 = v(ct3)
let vbias3 = v(ib3)
wrdata bias_op.txt icc1 icc2 icc3 icc0 iddb vbase1 vbase2 vbase3 vrep1 vrep2 vrep3 vtap2 vtap3 vbias3

* en low and high again from the operating point
save v(en) i(vvcc1) i(vvcc2) i(vvcc3) i(vvcc) i(vvddb)
tran 1n 3.4u 0 2n
let en_v = v(en)
let i3 = -i(vvcc3)
let icc = -i(vvcc) - i(vvcc1) - i(vvcc2) - i(vvcc3)
let iddb = -i(vvddb)
wrdata bias.txt en_v i3 icc iddb

* stage-3 current with the mirror input pulled past the limit, twice
save i(vvcc3) v(limit)
foreach sink @LIMIT_SINKS@
  alter idet dc = $sink
  op
  let isink = $sink
  let icc3 = -i(vvcc3)
  let vlimit = v(limit)
  wrdata limit_op_{$sink}.txt isink icc3 vlimit
end
.endc
.end
