pyrstag model bench: drive detector alone, a staircase of 28 GHz drive levels
.include @HEADER@
.include @NETLIST@
.include @PARAMS@

* supplies
vvcc vcc 0 {vdd}
vvddb vddb 0 {vddb}

* centre taps, the stage-3 base line and the servo's bias line at the bias block's operating point
vtap2 ct2 0 {vtap2}
vtap3 ct3 0 {vtap3}
vbias3 ib3 0 {vbias3}
vline3 vb3 0 {vbase3}

* 28 GHz across the sense inputs from vcc through rsense_side a side, close to the
* stage-2 collectors' own impedance, its differential open-circuit amplitude held at
* each level of the staircase below
vstair stair 0 @STAIRCASE@
bsensep drivep vcc v = 0.5 * v(stair) * sin(2 * pi * 28e9 * time)
bsensen driven vcc v = -0.5 * v(stair) * sin(2 * pi * 28e9 * time)
rsensep drivep sensep {rsense_side}
rsensen driven sensen {rsense_side}

* drive detector
xboost sensep sensen ct2 ct3 ib3 vddb 0 vb3 det pa_boost

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* staircase from the operating point
save v(sensep) v(sensen) i(vtap2) i(vtap3) i(vvddb)
tran @STEP@ @STAIR_TIME@ 0 @STEP@
let vsense = v(sensep) - v(sensen)
let itap2 = i(vtap2)
let itap3 = i(vtap3)
let iddb = -i(vvddb)
wrdata boost.txt vsense itap2 itap3 iddb
.endc
.end
