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

* the top level as pyrstag wires it, core and servos
* The servo nets carry the top level's hierarchical names (xdut.rep1 and so on), so that
* a bench probes the same vectors as it would inside one pyrstag instance.
xdut rfin rfout vcc vddb 0 iref en trim2 trim1 trim0
+ xdut.rep1 xdut.rep2 xdut.rep3 xdut.vb1 xdut.vb2 xdut.vb3
+ xdut.ib1 xdut.ib2 xdut.ib3 xdut.en_op xdut.enb_op xdut.pre pyrstag_core
xservo1 xdut.rep1 vcc xdut.vb1 xdut.ib1 xdut.en_op xdut.enb_op vddb 0 xdut.pre pa_servo
xservo2 xdut.rep2 vcc xdut.vb2 xdut.ib2 xdut.en_op xdut.enb_op vddb 0 xdut.pre pa_servo
xservo3 xdut.rep3 vcc xdut.vb3 xdut.ib3 xdut.en_op xdut.enb_op vddb 0 xdut.pre pa_servo

* start the operating point near the servo's solution, because a failed one
* falls back to a transient op that can latch the servo
.nodeset v(xdut.vb1)=0.85 v(xdut.vb2)=0.87 v(xdut.vb3)=0.9
+ v(xdut.rep1)={vdd} v(xdut.rep2)={vdd} v(xdut.rep3)={vdd}
