v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_boost drive detector and base boost} 0 -260 0 0 0.5 0.5 {}
T {A class-B pair on the stage-2 collectors rectifies the drive, and what it draws above a subtracted reference} 400 -200 0 0 0.2 0.2 {}
T {is mirrored into the centre taps of MCR2 and MCR3. The boost enters below the point where each replica} 400 -180 0 0 0.2 0.2 {}
T {takes its base voltage, so the servo does not undo it: each servo holds its base line and sinks the} 400 -160 0 0 0.2 0.2 {}
T {boost current that returns through the centre-tap feed. The limiter beside the servos takes back the} 400 -140 0 0 0.2 0.2 {}
T {mirror input at det once stage 3 reaches its current limit. MCL clamps the mirror softly, from about 100 uA,} 400 -120 0 0 0.2 0.2 {}
T {which tempers the loop that stage 2's boost closes through the swing that the detector senses.} 400 -100 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -160 0 0 {name=p1 lab=sensep}
C {devices/ipin.sym} 0 -130 0 0 {name=p2 lab=sensen}
C {devices/ipin.sym} 0 -100 0 0 {name=p3 lab=ct2}
C {devices/ipin.sym} 0 -70 0 0 {name=p4 lab=ct3}
C {devices/ipin.sym} 0 -40 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} 0 -10 0 0 {name=p6 lab=vddb}
C {devices/iopin.sym} 0 20 0 0 {name=p7 lab=gnd}
C {devices/ipin.sym} 0 50 0 0 {name=p8 lab=vbase}
C {devices/iopin.sym} 0 80 0 0 {name=p9 lab=det}
T {bias from the stage-3 base line through RB, about 11.7 uA at tt: it carries Vt ln(J3/JQR) and the tail and feed drops,} 340 240 0 0 0.2 0.2 {}
T {so the boost rises with temperature and falling beta, and the negative TC of rhigh steepens it} 340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1200 0 0 {name=RB w=1e-6 l=11e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l95 sig_type=std_logic lab=vbase}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l96 sig_type=std_logic lab=qr}
C {sg13g2_pr/npn13G2.sym} 400 1360 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l97 sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 380 1360 0 1 {name=l98 sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l99 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 420 1360 0 0 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1520 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 1490 0 0 {name=l101 sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 380 1520 0 1 {name=l102 sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 420 1550 0 0 {name=l103 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1680 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l105 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 1680 0 1 {name=l106 sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l107 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l108 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1840 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 1810 0 0 {name=l109 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 1840 0 1 {name=l110 sig_type=std_logic lab=qr}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l111 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 420 1840 0 0 {name=l112 sig_type=std_logic lab=gnd}
T {two diode units against two mirror units, so pb carries what RB takes} 340 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 560 0 0 {name=MPB l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l5 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 420 590 0 0 {name=l6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 560 0 1 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 560 0 0 {name=l8 sig_type=std_logic lab=vddb}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=MPQ l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l9 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 420 750 0 0 {name=l10 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 380 720 0 1 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 720 0 0 {name=l12 sig_type=std_logic lab=vddb}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MPS l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 0 {name=l13 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 420 910 0 0 {name=l14 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 380 880 0 1 {name=l15 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 880 0 0 {name=l16 sig_type=std_logic lab=vddb}
T {reference bank, five diode units at 2 uA, sets the detector Vbe} 740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l17 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 780 400 0 1 {name=l18 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 820 430 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 560 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 530 0 0 {name=l21 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 780 560 0 1 {name=l22 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 820 590 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 560 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 720 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 690 0 0 {name=l25 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 780 720 0 1 {name=l26 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 820 750 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 720 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 880 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 850 0 0 {name=l29 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 780 880 0 1 {name=l30 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 820 910 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 880 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1040 0 0 {name=QD5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l33 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 780 1040 0 1 {name=l34 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CDB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l37 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {detector, four units} 1140 300 0 0 0.2 0.2 {}
T {idle at 8 uA against the 10 uA that MPS subtracts, so MPI and every output stay off until the drive} 1140 320 0 0 0.2 0.2 {}
T {lifts them by a quarter; five reference against four detector instances keep that margin near four sigma} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CCP model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l39 sig_type=std_logic lab=sensep}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l40 sig_type=std_logic lab=dbp}
C {sg13g2_pr/cap_cmim.sym} 1200 560 0 0 {name=CCN model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l41 sig_type=std_logic lab=sensen}
C {devices/lab_pin.sym} 1200 590 0 0 {name=l42 sig_type=std_logic lab=dbn}
C {sg13g2_pr/rhigh.sym} 1200 720 0 0 {name=RDP w=1e-6 l=4e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l43 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l44 sig_type=std_logic lab=dbp}
C {sg13g2_pr/rhigh.sym} 1200 880 0 0 {name=RDN w=1e-6 l=4e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l45 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 1200 910 0 0 {name=l46 sig_type=std_logic lab=dbn}
C {sg13g2_pr/npn13G2.sym} 1200 1040 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l47 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1180 1040 0 1 {name=l48 sig_type=std_logic lab=dbp}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l51 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l52 sig_type=std_logic lab=dbp}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l53 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l54 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1360 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l55 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1180 1360 0 1 {name=l56 sig_type=std_logic lab=dbn}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l57 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 1360 0 0 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1520 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1490 0 0 {name=l59 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1180 1520 0 1 {name=l60 sig_type=std_logic lab=dbn}
C {devices/lab_pin.sym} 1220 1550 0 0 {name=l61 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 1520 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {excess mirrored into the centre taps, 1.5 and 0.5 times} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPI l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l63 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l64 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l65 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l66 sig_type=std_logic lab=vddb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 560 0 0 {name=MP3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l67 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 1620 590 0 0 {name=l68 sig_type=std_logic lab=ct3}
C {devices/lab_pin.sym} 1580 560 0 1 {name=l69 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1620 560 0 0 {name=l70 sig_type=std_logic lab=vddb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MP2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l71 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l72 sig_type=std_logic lab=ct2}
C {devices/lab_pin.sym} 1580 720 0 1 {name=l73 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l74 sig_type=std_logic lab=vddb}
T {clamp level, set for the Vsg of MPI at 220 uA; MCL starts to take current near 100 uA} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPX l=0.5u w=0.91u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l75 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l76 sig_type=std_logic lab=vcx}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l77 sig_type=std_logic lab=vcx}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l78 sig_type=std_logic lab=vddb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=MNS l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l79 sig_type=std_logic lab=vcx}
C {devices/lab_pin.sym} 2020 590 0 0 {name=l80 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1980 560 0 1 {name=l81 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 560 0 0 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 720 0 0 {name=MPY l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l83 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l84 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1980 720 0 1 {name=l85 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l86 sig_type=std_logic lab=vddb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 880 0 0 {name=MNX l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l87 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 2020 910 0 0 {name=l88 sig_type=std_logic lab=vcx}
C {devices/lab_pin.sym} 1980 880 0 1 {name=l89 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l90 sig_type=std_logic lab=gnd}
T {clamp} 2340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MCL l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l91 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l92 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 2380 400 0 1 {name=l93 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {clamp bias from the servo reference, 10 uA, so that the clamp level stays put while the detector bias follows the corner} 1940 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l117 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l118 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l119 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l120 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1360 0 0 {name=MPC l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l121 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 2020 1390 0 0 {name=l122 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1980 1360 0 1 {name=l123 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2020 1360 0 0 {name=l124 sig_type=std_logic lab=vddb}
