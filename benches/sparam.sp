pyrstag small-signal gain
.include design/pyrstag.spice
.include benches/fixture.spice

* enable from a vddb CMOS driver
ven en_drive 0 {vddb}
ren en_drive en 1k

* 50 ohm ports
vin source 0 dc 0 ac 1
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
save v(source) v(rfout) v(rfin)
ac lin 201 20e9 40e9

* transducer gain of the 50 ohm two-port
let s21 = 2 * v(rfout) / v(source)
let s21db = db(s21)
let s11db = db(2 * v(rfin) / v(source) - 1)
let phase = cph(s21) * 180 / pi
meas ac s21_28g_db find s21db at=28e9
meas ac s21_min_db min s21db from=24.25e9 to=29.5e9
meas ac s21_max_db max s21db from=24.25e9 to=29.5e9
meas ac s11_max_db max s11db from=24.25e9 to=29.5e9
meas ac phase_28g_deg find phase at=28e9
let ripple = s21_max_db - s21_min_db
echo "ripple_db = $&ripple"
wrdata sparam.txt s21db s11db
.endc
.end
