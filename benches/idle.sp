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
* The operating point is the idle state: a 200 ns transient from it, averaged over its
* last 100 ns, gave the same currents within 1e-5 % at four corner, supply and mismatch
* cases and took about twice as long. Whether the servos hold that point in time is the
* loop, stability and startup benches' to show.
op

* stage collector currents from the primary centre-tap windings
let i1 = @l.xdut.xcore.xmcr2.xtf1.lpb[i] - @l.xdut.xcore.xmcr2.xtf1.lpa[i]
let i2 = @l.xdut.xcore.xmcr3.xtf1.lpb[i] - @l.xdut.xcore.xmcr3.xtf1.lpa[i]
let i3 = @l.xdut.xcore.xmcr4.xtf1.lpb[i] - @l.xdut.xcore.xmcr4.xtf1.lpa[i]
let pdc = v(vcc) * (-i(vvcc)) + v(vddb) * (-i(vvddb))
let ivddb = i(vvddb)

* stage-3 error against the 48 mA design value
let icq_error = (i3 / 48e-3 - 1) * 100
let i1_ma = i1 * 1e3
let i2_ma = i2 * 1e3
let i3_ma = i3 * 1e3
let pdc_mw = pdc * 1e3
let ivddb_ma = -ivddb * 1e3
echo "icq_error_pct = $&icq_error"
echo "pdc_mw = $&pdc_mw"
echo "i1_ma = $&i1_ma"
echo "i2_ma = $&i2_ma"
echo "i3_ma = $&i3_ma"
echo "ivddb_ma = $&ivddb_ma"
.endc
.end
