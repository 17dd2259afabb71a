v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {pa_mcr4 output MCR and balun} 0 -160 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 60 0 0 {name=p3 lab=rfout}
C {devices/iopin.sym} 0 90 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} 0 120 0 0 {name=p5 lab=gnd}
C {pa_tf.sym} 240 0 0 0 {name=TF1 l1=\{mcr4_l1\} l2=\{mcr4_l2\} k=\{mcr4_k\}}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 200 0 0 0 {name=l2 lab=vcc}
C {devices/lab_pin.sym} 200 40 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l4 lab=rfout}
C {devices/lab_pin.sym} 280 0 0 1 {name=l5 lab=sct}
C {devices/lab_pin.sym} 280 40 0 1 {name=l6 lab=gnd}
T {symmetrical MCR, secondary is the balun to rfout, no resistive Q lowering} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C1 model=cap_cmim w=\{mcr4_c1_side\} l=\{mcr4_c1_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 460 30 0 0 {name=l8 lab=inn}
T {tops up the stage 3 output capacitance to C1 of the no-ripple condition} 440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=C2 model=cap_cmim w=\{mcr4_c2_side\} l=\{mcr4_c2_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=rfout}
C {devices/lab_pin.sym} 660 30 0 0 {name=l10 lab=gnd}
T {C2 = C1 R1/R2 with the winding capacitance} 640 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 0 0 0 {name=CVCC model=cap_cmim w=\{mcr4_cvcc_side\} l=\{mcr4_cvcc_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l11 lab=vcc}
C {devices/lab_pin.sym} 860 30 0 0 {name=l12 lab=gnd}
T {2 pF local decoupling of the stage 3 collector feed} 840 70 0 0 0.2 0.2 {}
