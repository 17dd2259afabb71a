v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {pa_mcr1 input balun MCR} 0 -160 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=rfin}
C {devices/opin.sym} 0 30 0 0 {name=p2 lab=outp}
C {devices/opin.sym} 0 60 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=vbase}
C {devices/iopin.sym} 0 120 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CBLK model=cap_cmim w=\{mcr1_cblk_side\} l=\{mcr1_cblk_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=rfin}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=np}
T {2 pF series block, so rfin carries no DC into the macro} 180 70 0 0 0.2 0.2 {}
C {pa_tf.sym} 440 0 0 0 {name=TF1 l1=\{mcr1_l1\} l2=\{mcr1_l2\} k=\{mcr1_k\}}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l3 lab=np}
C {devices/lab_pin.sym} 400 0 0 0 {name=l4 lab=pct}
C {devices/lab_pin.sym} 400 40 0 0 {name=l5 lab=gnd}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l6 lab=outp}
C {devices/lab_pin.sym} 480 0 0 1 {name=l7 lab=ct}
C {devices/lab_pin.sym} 480 40 0 1 {name=l8 lab=outn}
T {single-ended primary from rfin, secondary to the stage 1 bases} 380 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=C1 model=cap_cmim w=\{mcr1_c1_side\} l=\{mcr1_c1_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=np}
C {devices/lab_pin.sym} 660 30 0 0 {name=l10 lab=gnd}
T {primary tank at w1 with Q1 = Q2 w1/w2 into 50 ohm} 640 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 860 0 0 0 {name=C2 model=cap_cmim w=\{mcr1_c2_side\} l=\{mcr1_c2_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 860 30 0 0 {name=l12 lab=outn}
T {secondary tank at w2 with the stage 1 input, whose base shunt pair sets Q2} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1060 0 0 0 {name=RCT w=\{mcr_rsil_w\} l=\{mcr1_rct_len\} model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l13 lab=vbase}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l14 lab=ct}
T {1000 ohm base feed of stage 1, 3 times its replica feed} 1040 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CCT model=cap_cmim w=\{mcr1_cct_side\} l=\{mcr1_cct_side\} m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l15 lab=ct}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l16 lab=gnd}
T {1 pF centre-tap decoupling, common-mode return} 1240 70 0 0 0.2 0.2 {}
