* pyrstag top level

* chain, bias reference and wire loads, without the servos
.subckt pyrstag_core rfin rfout vcc vddb gnd iref en trim2 trim1 trim0
+ rep1 rep2 rep3 vb1 vb2 vb3 ib1 ib2 ib3 en_op enb_op pre tail3 rtail3 det

* bias reference
xbias iref en trim2 trim1 trim0 rep1 rep2 rep3 ib1 ib2 ib3 en_op enb_op vb1 vb2 vb3 vddb gnd vcc pre pa_bias_ref

* signal chain
xmcr1 rfin b1p b1n vb1 gnd pa_mcr1
xstage1 b1p b1n c1p c1n vb1 rep1 vcc gnd pa_stage1
xmcr2 c1p c1n b2p b2n vcc vb2 gnd ct2 pa_mcr2
xstage2 b2p b2n c2p c2n vb2 rep2 vcc gnd pa_stage2
xmcr3 c2p c2n b3p b3n vcc vb3 gnd ct3 pa_mcr3
xstage3 b3p b3n c3p c3n vb3 rep3 vcc gnd tail3 rtail3 pa_stage3
xmcr4 c3p c3n rfout vcc gnd pa_mcr4

* drive detector lifting the stage-2 and stage-3 bases
xboost c2p c2n ct2 ct3 ib3 vddb gnd vb3 det pa_boost

* wire loads until the blocks are drawn
* RF nets: about 40 um of top metal between an MCR port and its array
xw_b1p b1p gnd cparasitic c=4f
xw_b1n b1n gnd cparasitic c=4f
xw_c1p c1p gnd cparasitic c=4f
xw_c1n c1n gnd cparasitic c=4f
xw_b2p b2p gnd cparasitic c=5f
xw_b2n b2n gnd cparasitic c=5f
xw_c2p c2p gnd cparasitic c=5f
xw_c2n c2n gnd cparasitic c=5f
xw_rfin rfin gnd cparasitic c=10f
xw_rfout rfout gnd cparasitic c=10f

* base lines and replica nodes run from the bias corner to each stage
xw_vb1 vb1 gnd cparasitic c=30f
xw_vb2 vb2 gnd cparasitic c=40f
xw_vb3 vb3 gnd cparasitic c=60f
xw_rep1 rep1 gnd cparasitic c=20f
xw_rep2 rep2 gnd cparasitic c=20f
xw_rep3 rep3 gnd cparasitic c=30f

* limiter sense lines and the detector mirror node, run to the bias corner
xw_tail3 tail3 gnd cparasitic c=30f
xw_rtail3 rtail3 gnd cparasitic c=30f
xw_det det gnd cparasitic c=30f
.ends pyrstag_core

.subckt pyrstag rfin rfout vcc vddb gnd iref en trim2 trim1 trim0
xcore rfin rfout vcc vddb gnd iref en trim2 trim1 trim0
+ rep1 rep2 rep3 vb1 vb2 vb3 ib1 ib2 ib3 en_op enb_op pre tail3 rtail3 det pyrstag_core

* one servo a stage
xservo1 rep1 vcc vb1 ib1 en_op enb_op vddb gnd pre pa_servo
xservo2 rep2 vcc vb2 ib2 en_op enb_op vddb gnd pre pa_servo
xservo3 rep3 vcc vb3 ib3 en_op enb_op vddb gnd pre pa_servo

* stage-3 current limit on the detector mirror
xlimit tail3 rtail3 det limit limit ib3 vddb gnd pa_limit
.ends pyrstag
