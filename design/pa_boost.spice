* pa_boost drive detector and base boost

* A class-B pair on the stage-2 collectors rectifies the drive. What it draws
* above the subtracted 10 uA is mirrored into the stage-2 and stage-3 centre
* taps, below the replica's base tap, and sunk again from the same base lines,
* so the servo neither sees nor carries it.
.subckt pa_boost sensep sensen ct2 vb2 ct3 vb3 ib vddb gnd

* bias copied from the servo reference, off with en
XMNB pb ib gnd gnd sg13_lv_nmos w=4u l=4u ng=1 m=1
XMPB pb pb vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMPQ vdb pb vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMPS det pb vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2 m=1

* dummy bank, 2 uA a unit, sets the detector Vbe
XQD1 vdb vdb gnd gnd npn13G2 Nx=1
XQD2 vdb vdb gnd gnd npn13G2 Nx=1
XQD3 vdb vdb gnd gnd npn13G2 Nx=1
XQD4 vdb vdb gnd gnd npn13G2 Nx=1
XQD5 vdb vdb gnd gnd npn13G2 Nx=1
XCDB vdb gnd cap_cmim w=10u l=10u m=1

* detector: four units idle at 8 uA against the 10 uA subtracted
XCCP sensep dbp cap_cmim w=3.2u l=3.2u m=1
XCCN sensen dbn cap_cmim w=3.2u l=3.2u m=1
XRDP vdb dbp gnd rhigh w=1e-6 l=4e-6 m=1 b=0
XRDN vdb dbn gnd rhigh w=1e-6 l=4e-6 m=1 b=0
XQP1 det dbp gnd gnd npn13G2 Nx=1
XQP2 det dbp gnd gnd npn13G2 Nx=1
XQN1 det dbn gnd gnd npn13G2 Nx=1
XQN2 det dbn gnd gnd npn13G2 Nx=1

* excess mirrored out
XMPI det det vddb vddb sg13_lv_pmos w=20u l=0.5u ng=4 m=1
XMP3 ct3 det vddb vddb sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XMP2 ct2 det vddb vddb sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMPN nd det vddb vddb sg13_lv_pmos w=20u l=0.5u ng=4 m=1

* matching sinks on the base lines
XMNI nd nd gnd gnd sg13_lv_nmos w=10u l=1u ng=2 m=1
XMN3 vb3 nd gnd gnd sg13_lv_nmos w=20u l=1u ng=4 m=1
XMN2 vb2 nd gnd gnd sg13_lv_nmos w=5u l=1u ng=1 m=1
.ends pa_boost
