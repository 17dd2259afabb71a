* pyrstag bench fixture

* supplies
vvcc vcc 0 {vdd}
vvddb vddb 0 {vddb}

* reference current from the chip's bias generator
iiref vddb iref 20u
rgen vddb iref 100meg

* trim code 4 from vddb CMOS drivers
vtrim_high trim_high 0 {vddb}
rtrim2 trim_high trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut rfin rfout vcc vddb 0 iref en trim2 trim1 trim0 pyrstag

* start the operating point near the servo's solution, because a failed one
* falls back to a transient op that can latch the servo
.nodeset v(xdut.vb1)=0.85 v(xdut.vb2)=0.87 v(xdut.vb3)=0.9
+ v(xdut.rep1)={vdd} v(xdut.rep2)={vdd} v(xdut.rep3)={vdd}
