pyrstag quiescent current and DC power
.include design/pyrstag.spice
.include benches/fixture.spice

* enable from a vddb CMOS driver
ven en_drive 0 {vddb}
ren en_drive en 1k

* undriven 50 ohm ports
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
save v(vcc) v(vddb) i(vvcc) i(vvddb) @l.xdut.xcore.xmcr2.xtf1.lpa[i] @l.xdut.xcore.xmcr2.xtf1.lpb[i] @l.xdut.xcore.xmcr3.xtf1.lpa[i] @l.xdut.xcore.xmcr3.xtf1.lpb[i] @l.xdut.xcore.xmcr4.xtf1.lpa[i] @l.xdut.xcore.xmcr4.xtf1.lpb[i]
tran 1n 200n

* average over the last 100 ns
* stage collector currents from the primary centre-tap windings
let i1_t = @l.xdut.xcore.xmcr2.xtf1.lpb[i] - @l.xdut.xcore.xmcr2.xtf1.lpa[i]
let i2_t = @l.xdut.xcore.xmcr3.xtf1.lpb[i] - @l.xdut.xcore.xmcr3.xtf1.lpa[i]
let i3_t = @l.xdut.xcore.xmcr4.xtf1.lpb[i] - @l.xdut.xcore.xmcr4.xtf1.lpa[i]
let pdc = v(vcc) * (-i(vvcc)) + v(vddb) * (-i(vvddb))
meas tran i1 avg i1_t from=100n to=200n
meas tran i2 avg i2_t from=100n to=200n
meas tran i3 avg i3_t from=100n to=200n
meas tran pdc_avg avg pdc from=100n to=200n
meas tran ivddb avg i(vvddb) from=100n to=200n

* stage-3 error against the 48 mA design value
let icq_error = (i3 / 48e-3 - 1) * 100
let i1_ma = i1 * 1e3
let i2_ma = i2 * 1e3
let i3_ma = i3 * 1e3
let pdc_mw = pdc_avg * 1e3
let ivddb_ma = -ivddb * 1e3
echo "icq_error_pct = $&icq_error"
echo "pdc_mw = $&pdc_mw"
echo "i1_ma = $&i1_ma"
echo "i2_ma = $&i2_ma"
echo "i3_ma = $&i3_ma"
echo "ivddb_ma = $&ivddb_ma"
.endc
.end
