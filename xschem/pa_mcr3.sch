v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {pa_mcr3 interstage MCR, w1 = w2} 0 -160 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 30 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 60 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 0 90 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 120 0 0 {name=p5 lab=vcc}
C {devices/ipin.sym} 0 150 0 0 {name=p6 lab=vbase}
C {devices/iopin.sym} 0 180 0 0 {name=p7 lab=gnd}
C {devices/iopin.sym} 0 210 0 0 {name=p8 lab=ct}
C {pa_tf.sym} 240 0 0 0 {name=TF1 l1=\{mcr3_l1\} l2=\{mcr3_l2\} k=\{mcr3_k\}}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 200 0 0 0 {name=l2 lab=vcc}
C {devices/lab_pin.sym} 200 40 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 280 -40 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 280 0 0 1 {name=l5 lab=ct}
C {devices/lab_pin.sym} 280 40 0 1 {name=l6 lab=outn}
T {primary centre tap feeds the stage 2 collectors from vcc} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C1 model=cap_cmim w=\{mcr3_c1_side\} l=\{mcr3_c1_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 460 30 0 0 {name=l8 lab=inn}
T {primary tank with the stage 2 output, whose snubbers set Q1} 440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=C2 model=cap_cmim w=\{mcr3_c2_side\} l=\{mcr3_c2_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 660 30 0 0 {name=l10 lab=outn}
T {secondary tank with the stage 3 input, whose base shunt pair sets Q2} 640 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 860 0 0 0 {name=RCT w=\{mcr_rsil_w\} l=\{mcr3_rct_len\} model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l11 lab=vbase}
C {devices/lab_pin.sym} 860 30 0 0 {name=l12 lab=ct}
T {250 ohm base feed of stage 3, 6 times its replica feed} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 0 0 0 {name=CCT model=cap_cmim w=\{mcr3_cct_side\} l=\{mcr3_cct_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l13 lab=ct}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l14 lab=gnd}
T {1 pF centre-tap decoupling, common-mode return} 1040 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CVCC model=cap_cmim w=\{mcr3_cvcc_side\} l=\{mcr3_cvcc_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l15 lab=vcc}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l16 lab=gnd}
T {2 pF local decoupling of the collector feed} 1240 70 0 0 0.2 0.2 {}
