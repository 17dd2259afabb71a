* pa_boost drive detector and base boost

* A class-B pair on the stage-2 collectors rectifies the drive, and what it draws
* above a subtracted reference is mirrored into the centre taps of MCR2 and MCR3.
* The boost enters below the point where each replica takes its base voltage, so
* the servo does not undo it: each servo holds its base line and sinks the boost
* current that returns through the centre-tap feed.
.subckt pa_boost sensep sensen ct2 ct3 ib vddb gnd

* bias from the stage-3 servo reference, 10 uA, off with en
XMNB pb ib gnd gnd sg13_lv_nmos w=4u l=4u ng=1 m=1
XMPB pb pb vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMPQ vdb pb vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMPS det pb vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2 m=1

* reference bank, five diode units at 2 uA, sets the detector Vbe
XQD1 vdb vdb gnd gnd npn13G2 Nx=1
XQD2 vdb vdb gnd gnd npn13G2 Nx=1
XQD3 vdb vdb gnd gnd npn13G2 Nx=1
XQD4 vdb vdb gnd gnd npn13G2 Nx=1
XQD5 vdb vdb gnd gnd npn13G2 Nx=1
XCDB vdb gnd cap_cmim w=10u l=10u m=1

* Four detector units idle at 8 uA against the 10 uA that XMPS subtracts, so
* XMPI and every output stay off until the drive lifts them by a quarter. Five
* reference against four detector instances keep that margin near four sigma of
* the area mismatch.
XCCP sensep dbp cap_cmim w=3.2u l=3.2u m=1
XCCN sensen dbn cap_cmim w=3.2u l=3.2u m=1
XRDP vdb dbp gnd rhigh w=1e-6 l=4e-6 m=1 b=0
XRDN vdb dbn gnd rhigh w=1e-6 l=4e-6 m=1 b=0
XQP1 det dbp gnd gnd npn13G2 Nx=1
XQP2 det dbp gnd gnd npn13G2 Nx=1
XQN1 det dbn gnd gnd npn13G2 Nx=1
XQN2 det dbn gnd gnd npn13G2 Nx=1

* excess mirrored into the centre taps, 1.5 and 0.5 times
XMPI det det vddb vddb sg13_lv_pmos w=20u l=0.5u ng=4 m=1
XMP3 ct3 det vddb vddb sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XMP2 ct2 det vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2 m=1
.ends pa_boost
