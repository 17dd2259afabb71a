pyrstag start-up from en
.include design/pyrstag.spice
.include benches/fixture.spice

* en high at the operating point, low from 100 ns to 400 ns, 2 ns edges through 1 kohm
ven en_drive 0 pwl(0 {vddb} 100n {vddb} 102n 0 400n 0 402n {vddb})
ren en_drive en 1k

* undriven 50 ohm ports
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
save v(en) @l.xdut.xcore.xmcr2.xtf1.lpa[i] @l.xdut.xcore.xmcr2.xtf1.lpb[i] @l.xdut.xcore.xmcr3.xtf1.lpa[i] @l.xdut.xcore.xmcr3.xtf1.lpb[i] @l.xdut.xcore.xmcr4.xtf1.lpa[i] @l.xdut.xcore.xmcr4.xtf1.lpb[i]
tran 1n 3.4u 0 2n
* stage collector currents from the primary centre-tap windings
let i1_t = @l.xdut.xcore.xmcr2.xtf1.lpb[i] - @l.xdut.xcore.xmcr2.xtf1.lpa[i]
let i2_t = @l.xdut.xcore.xmcr3.xtf1.lpb[i] - @l.xdut.xcore.xmcr3.xtf1.lpa[i]
let i3_t = @l.xdut.xcore.xmcr4.xtf1.lpb[i] - @l.xdut.xcore.xmcr4.xtf1.lpa[i]
let en_v = v(en)
let i3 = i3_t
set wr_singlescale
set wr_vecnames
wrdata startup.txt en_v i3
.endc
.end
