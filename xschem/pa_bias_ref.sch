v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_bias_ref} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} 0 -160 0 0 {name=p1 lab=iref}
C {ipin.sym} 120 -160 0 0 {name=p2 lab=en}
C {ipin.sym} 240 -160 0 0 {name=p3 lab=trim2}
C {ipin.sym} 360 -160 0 0 {name=p4 lab=trim1}
C {ipin.sym} 480 -160 0 0 {name=p5 lab=trim0}
C {opin.sym} 600 -160 0 0 {name=p6 lab=rep1}
C {opin.sym} 720 -160 0 0 {name=p7 lab=rep2}
C {opin.sym} 840 -160 0 0 {name=p8 lab=rep3}
C {opin.sym} 960 -160 0 0 {name=p9 lab=ib1}
C {opin.sym} 1080 -160 0 0 {name=p10 lab=ib2}
C {opin.sym} 1200 -160 0 0 {name=p11 lab=ib3}
C {opin.sym} 1320 -160 0 0 {name=p12 lab=en_op}
C {opin.sym} 1440 -160 0 0 {name=p13 lab=enb_op}
C {iopin.sym} 1560 -160 0 0 {name=p14 lab=vbase1}
C {iopin.sym} 1680 -160 0 0 {name=p15 lab=vbase2}
C {iopin.sym} 1800 -160 0 0 {name=p16 lab=vbase3}
C {iopin.sym} 1920 -160 0 0 {name=p17 lab=vddb}
C {iopin.sym} 2040 -160 0 0 {name=p18 lab=gnd}
T {Replica currents 2, 4 and 8 mA at trim code 4, one step 4% of nominal.} 0 -420 0 0 0.3 0.3 {}
T {en low: every gate line to vddb, legs open, base lines held near 0.5 V.} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN0[3:0] l=5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 70 120 50 {lab=iref}
C {lab_pin.sym} 120 50 0 0 {name=l1 sig_type=std_logic lab=iref}
N 80 100 60 100 {lab=iref}
C {lab_pin.sym} 60 100 0 1 {name=l2 sig_type=std_logic lab=iref}
N 120 130 120 150 {lab=gnd}
C {lab_pin.sym} 120 150 0 0 {name=l3 sig_type=std_logic lab=gnd}
N 120 100 140 100 {lab=gnd}
C {lab_pin.sym} 140 100 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {shared diode, 4 units of 50 um2: shared mismatch under 0.2%} 40 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MN1[15:0] l=5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 70 540 50 {lab=d1}
C {lab_pin.sym} 540 50 0 0 {name=l5 sig_type=std_logic lab=d1}
N 500 100 480 100 {lab=iref}
C {lab_pin.sym} 480 100 0 1 {name=l6 sig_type=std_logic lab=iref}
N 540 130 540 150 {lab=gnd}
C {lab_pin.sym} 540 150 0 0 {name=l7 sig_type=std_logic lab=gnd}
N 540 100 560 100 {lab=gnd}
C {lab_pin.sym} 560 100 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {16 units, as many as the diode: 80 uA leg} 460 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=ME1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 70 960 50 {lab=pg1}
C {lab_pin.sym} 960 50 0 0 {name=l9 sig_type=std_logic lab=pg1}
N 920 100 900 100 {lab=en}
C {lab_pin.sym} 900 100 0 1 {name=l10 sig_type=std_logic lab=en}
N 960 130 960 150 {lab=d1}
C {lab_pin.sym} 960 150 0 0 {name=l11 sig_type=std_logic lab=d1}
N 960 100 980 100 {lab=gnd}
C {lab_pin.sym} 980 100 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {en switch in the leg} 880 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=MPD1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 130 1380 150 {lab=pg1}
C {lab_pin.sym} 1380 150 0 0 {name=l13 sig_type=std_logic lab=pg1}
N 1340 100 1320 100 {lab=pg1}
C {lab_pin.sym} 1320 100 0 1 {name=l14 sig_type=std_logic lab=pg1}
N 1380 70 1380 50 {lab=vddb}
C {lab_pin.sym} 1380 50 0 0 {name=l15 sig_type=std_logic lab=vddb}
N 1380 100 1400 100 {lab=vddb}
C {lab_pin.sym} 1400 100 0 0 {name=l16 sig_type=std_logic lab=vddb}
T {diode at 80 uA, 2 uA/um like the output units} 1300 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 100 0 0 {name=MPU1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 130 1800 150 {lab=pg1}
C {lab_pin.sym} 1800 150 0 0 {name=l17 sig_type=std_logic lab=pg1}
N 1760 100 1740 100 {lab=en}
C {lab_pin.sym} 1740 100 0 1 {name=l18 sig_type=std_logic lab=en}
N 1800 70 1800 50 {lab=vddb}
C {lab_pin.sym} 1800 50 0 0 {name=l19 sig_type=std_logic lab=vddb}
N 1800 100 1820 100 {lab=vddb}
C {lab_pin.sym} 1820 100 0 0 {name=l20 sig_type=std_logic lab=vddb}
T {off: gate line to vddb} 1720 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MO1[20:0] l=0.5u w=39u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 130 2220 150 {lab=rep1}
C {lab_pin.sym} 2220 150 0 0 {name=l21 sig_type=std_logic lab=rep1}
N 2180 100 2160 100 {lab=pg1}
C {lab_pin.sym} 2160 100 0 1 {name=l22 sig_type=std_logic lab=pg1}
N 2220 70 2220 50 {lab=vddb}
C {lab_pin.sym} 2220 50 0 0 {name=l23 sig_type=std_logic lab=vddb}
N 2220 100 2240 100 {lab=vddb}
C {lab_pin.sym} 2240 100 0 0 {name=l24 sig_type=std_logic lab=vddb}
T {21 base units: 84% of nominal} 2140 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 100 0 0 {name=MT12[3:0] l=0.5u w=39u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 130 2640 150 {lab=rep1}
C {lab_pin.sym} 2640 150 0 0 {name=l25 sig_type=std_logic lab=rep1}
N 2600 100 2580 100 {lab=g12}
C {lab_pin.sym} 2580 100 0 1 {name=l26 sig_type=std_logic lab=g12}
N 2640 70 2640 50 {lab=vddb}
C {lab_pin.sym} 2640 50 0 0 {name=l27 sig_type=std_logic lab=vddb}
N 2640 100 2660 100 {lab=vddb}
C {lab_pin.sym} 2660 100 0 0 {name=l28 sig_type=std_logic lab=vddb}
T {trim2: 4 units, 16%} 2560 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 100 0 0 {name=MT11[1:0] l=0.5u w=39u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 130 3060 150 {lab=rep1}
C {lab_pin.sym} 3060 150 0 0 {name=l29 sig_type=std_logic lab=rep1}
N 3020 100 3000 100 {lab=g11}
C {lab_pin.sym} 3000 100 0 1 {name=l30 sig_type=std_logic lab=g11}
N 3060 70 3060 50 {lab=vddb}
C {lab_pin.sym} 3060 50 0 0 {name=l31 sig_type=std_logic lab=vddb}
N 3060 100 3080 100 {lab=vddb}
C {lab_pin.sym} 3080 100 0 0 {name=l32 sig_type=std_logic lab=vddb}
T {trim1: 2 units, 8%} 2980 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=MT10 l=0.5u w=39u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 450 120 470 {lab=rep1}
C {lab_pin.sym} 120 470 0 0 {name=l33 sig_type=std_logic lab=rep1}
N 80 420 60 420 {lab=g10}
C {lab_pin.sym} 60 420 0 1 {name=l34 sig_type=std_logic lab=g10}
N 120 390 120 370 {lab=vddb}
C {lab_pin.sym} 120 370 0 0 {name=l35 sig_type=std_logic lab=vddb}
N 120 420 140 420 {lab=vddb}
C {lab_pin.sym} 140 420 0 0 {name=l36 sig_type=std_logic lab=vddb}
T {trim0: 1 unit, 4%} 40 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=MIB1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 450 540 470 {lab=ib1}
C {lab_pin.sym} 540 470 0 0 {name=l37 sig_type=std_logic lab=ib1}
N 500 420 480 420 {lab=pg1}
C {lab_pin.sym} 480 420 0 1 {name=l38 sig_type=std_logic lab=pg1}
N 540 390 540 370 {lab=vddb}
C {lab_pin.sym} 540 370 0 0 {name=l39 sig_type=std_logic lab=vddb}
N 540 420 560 420 {lab=vddb}
C {lab_pin.sym} 560 420 0 0 {name=l40 sig_type=std_logic lab=vddb}
T {op-amp bias 10 uA} 460 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 420 0 0 {name=MHU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 450 960 470 {lab=hu1}
C {lab_pin.sym} 960 470 0 0 {name=l41 sig_type=std_logic lab=hu1}
N 920 420 900 420 {lab=en}
C {lab_pin.sym} 900 420 0 1 {name=l42 sig_type=std_logic lab=en}
N 960 390 960 370 {lab=vddb}
C {lab_pin.sym} 960 370 0 0 {name=l43 sig_type=std_logic lab=vddb}
N 960 420 980 420 {lab=vddb}
C {lab_pin.sym} 980 420 0 0 {name=l44 sig_type=std_logic lab=vddb}
T {hold switch, on when en low} 880 490 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1360 420 0 0 {name=RU1 w=1e-6 l=8.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 1360 390 1360 370 {lab=hu1}
C {lab_pin.sym} 1360 370 0 0 {name=l45 sig_type=std_logic lab=hu1}
N 1360 450 1360 470 {lab=vbase1}
C {lab_pin.sym} 1360 470 0 0 {name=l46 sig_type=std_logic lab=vbase1}
T {hold divider 12k over 8.6k: 0.5 V, 100 ns with the base-line caps} 1300 490 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1780 420 0 0 {name=RD1 w=1e-6 l=6.1e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 1780 390 1780 370 {lab=vbase1}
C {lab_pin.sym} 1780 370 0 0 {name=l47 sig_type=std_logic lab=vbase1}
N 1780 450 1780 470 {lab=hd1}
C {lab_pin.sym} 1780 470 0 0 {name=l48 sig_type=std_logic lab=hd1}
T {hold divider lower leg} 1720 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 420 0 0 {name=MHD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 390 2220 370 {lab=hd1}
C {lab_pin.sym} 2220 370 0 0 {name=l49 sig_type=std_logic lab=hd1}
N 2180 420 2160 420 {lab=enn}
C {lab_pin.sym} 2160 420 0 1 {name=l50 sig_type=std_logic lab=enn}
N 2220 450 2220 470 {lab=gnd}
C {lab_pin.sym} 2220 470 0 0 {name=l51 sig_type=std_logic lab=gnd}
N 2220 420 2240 420 {lab=gnd}
C {lab_pin.sym} 2240 420 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {hold switch, on when en low} 2140 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 420 0 0 {name=MSN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 390 2640 370 {lab=g10}
C {lab_pin.sym} 2640 370 0 0 {name=l53 sig_type=std_logic lab=g10}
N 2600 420 2580 420 {lab=trim0}
C {lab_pin.sym} 2580 420 0 1 {name=l54 sig_type=std_logic lab=trim0}
N 2640 450 2640 470 {lab=pg1}
C {lab_pin.sym} 2640 470 0 0 {name=l55 sig_type=std_logic lab=pg1}
N 2640 420 2660 420 {lab=gnd}
C {lab_pin.sym} 2660 420 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {transmission gate to the gate line} 2560 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 420 0 0 {name=MSP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 450 3060 470 {lab=g10}
C {lab_pin.sym} 3060 470 0 0 {name=l57 sig_type=std_logic lab=g10}
N 3020 420 3000 420 {lab=trimb0}
C {lab_pin.sym} 3000 420 0 1 {name=l58 sig_type=std_logic lab=trimb0}
N 3060 390 3060 370 {lab=pg1}
C {lab_pin.sym} 3060 370 0 0 {name=l59 sig_type=std_logic lab=pg1}
N 3060 420 3080 420 {lab=vddb}
C {lab_pin.sym} 3080 420 0 0 {name=l60 sig_type=std_logic lab=vddb}
T {transmission gate to the gate line} 2980 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 740 0 0 {name=MSU10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 770 120 790 {lab=g10}
C {lab_pin.sym} 120 790 0 0 {name=l61 sig_type=std_logic lab=g10}
N 80 740 60 740 {lab=trim0}
C {lab_pin.sym} 60 740 0 1 {name=l62 sig_type=std_logic lab=trim0}
N 120 710 120 690 {lab=vddb}
C {lab_pin.sym} 120 690 0 0 {name=l63 sig_type=std_logic lab=vddb}
N 120 740 140 740 {lab=vddb}
C {lab_pin.sym} 140 740 0 0 {name=l64 sig_type=std_logic lab=vddb}
T {bit low: trim leg gate to vddb} 40 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 740 0 0 {name=MSN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 710 540 690 {lab=g11}
C {lab_pin.sym} 540 690 0 0 {name=l65 sig_type=std_logic lab=g11}
N 500 740 480 740 {lab=trim1}
C {lab_pin.sym} 480 740 0 1 {name=l66 sig_type=std_logic lab=trim1}
N 540 770 540 790 {lab=pg1}
C {lab_pin.sym} 540 790 0 0 {name=l67 sig_type=std_logic lab=pg1}
N 540 740 560 740 {lab=gnd}
C {lab_pin.sym} 560 740 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {transmission gate to the gate line} 460 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 740 0 0 {name=MSP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 770 960 790 {lab=g11}
C {lab_pin.sym} 960 790 0 0 {name=l69 sig_type=std_logic lab=g11}
N 920 740 900 740 {lab=trimb1}
C {lab_pin.sym} 900 740 0 1 {name=l70 sig_type=std_logic lab=trimb1}
N 960 710 960 690 {lab=pg1}
C {lab_pin.sym} 960 690 0 0 {name=l71 sig_type=std_logic lab=pg1}
N 960 740 980 740 {lab=vddb}
C {lab_pin.sym} 980 740 0 0 {name=l72 sig_type=std_logic lab=vddb}
T {transmission gate to the gate line} 880 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 740 0 0 {name=MSU11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 770 1380 790 {lab=g11}
C {lab_pin.sym} 1380 790 0 0 {name=l73 sig_type=std_logic lab=g11}
N 1340 740 1320 740 {lab=trim1}
C {lab_pin.sym} 1320 740 0 1 {name=l74 sig_type=std_logic lab=trim1}
N 1380 710 1380 690 {lab=vddb}
C {lab_pin.sym} 1380 690 0 0 {name=l75 sig_type=std_logic lab=vddb}
N 1380 740 1400 740 {lab=vddb}
C {lab_pin.sym} 1400 740 0 0 {name=l76 sig_type=std_logic lab=vddb}
T {bit low: trim leg gate to vddb} 1300 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 740 0 0 {name=MSN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 710 1800 690 {lab=g12}
C {lab_pin.sym} 1800 690 0 0 {name=l77 sig_type=std_logic lab=g12}
N 1760 740 1740 740 {lab=trim2}
C {lab_pin.sym} 1740 740 0 1 {name=l78 sig_type=std_logic lab=trim2}
N 1800 770 1800 790 {lab=pg1}
C {lab_pin.sym} 1800 790 0 0 {name=l79 sig_type=std_logic lab=pg1}
N 1800 740 1820 740 {lab=gnd}
C {lab_pin.sym} 1820 740 0 0 {name=l80 sig_type=std_logic lab=gnd}
T {transmission gate to the gate line} 1720 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 740 0 0 {name=MSP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 770 2220 790 {lab=g12}
C {lab_pin.sym} 2220 790 0 0 {name=l81 sig_type=std_logic lab=g12}
N 2180 740 2160 740 {lab=trimb2}
C {lab_pin.sym} 2160 740 0 1 {name=l82 sig_type=std_logic lab=trimb2}
N 2220 710 2220 690 {lab=pg1}
C {lab_pin.sym} 2220 690 0 0 {name=l83 sig_type=std_logic lab=pg1}
N 2220 740 2240 740 {lab=vddb}
C {lab_pin.sym} 2240 740 0 0 {name=l84 sig_type=std_logic lab=vddb}
T {transmission gate to the gate line} 2140 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 740 0 0 {name=MSU12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 770 2640 790 {lab=g12}
C {lab_pin.sym} 2640 790 0 0 {name=l85 sig_type=std_logic lab=g12}
N 2600 740 2580 740 {lab=trim2}
C {lab_pin.sym} 2580 740 0 1 {name=l86 sig_type=std_logic lab=trim2}
N 2640 710 2640 690 {lab=vddb}
C {lab_pin.sym} 2640 690 0 0 {name=l87 sig_type=std_logic lab=vddb}
N 2640 740 2660 740 {lab=vddb}
C {lab_pin.sym} 2660 740 0 0 {name=l88 sig_type=std_logic lab=vddb}
T {bit low: trim leg gate to vddb} 2560 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 740 0 0 {name=MN2[15:0] l=5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 710 3060 690 {lab=d2}
C {lab_pin.sym} 3060 690 0 0 {name=l89 sig_type=std_logic lab=d2}
N 3020 740 3000 740 {lab=iref}
C {lab_pin.sym} 3000 740 0 1 {name=l90 sig_type=std_logic lab=iref}
N 3060 770 3060 790 {lab=gnd}
C {lab_pin.sym} 3060 790 0 0 {name=l91 sig_type=std_logic lab=gnd}
N 3060 740 3080 740 {lab=gnd}
C {lab_pin.sym} 3080 740 0 0 {name=l92 sig_type=std_logic lab=gnd}
T {16 units, as many as the diode: 80 uA leg} 2980 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1060 0 0 {name=ME2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1030 120 1010 {lab=pg2}
C {lab_pin.sym} 120 1010 0 0 {name=l93 sig_type=std_logic lab=pg2}
N 80 1060 60 1060 {lab=en}
C {lab_pin.sym} 60 1060 0 1 {name=l94 sig_type=std_logic lab=en}
N 120 1090 120 1110 {lab=d2}
C {lab_pin.sym} 120 1110 0 0 {name=l95 sig_type=std_logic lab=d2}
N 120 1060 140 1060 {lab=gnd}
C {lab_pin.sym} 140 1060 0 0 {name=l96 sig_type=std_logic lab=gnd}
T {en switch in the leg} 40 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1060 0 0 {name=MPD2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 1090 540 1110 {lab=pg2}
C {lab_pin.sym} 540 1110 0 0 {name=l97 sig_type=std_logic lab=pg2}
N 500 1060 480 1060 {lab=pg2}
C {lab_pin.sym} 480 1060 0 1 {name=l98 sig_type=std_logic lab=pg2}
N 540 1030 540 1010 {lab=vddb}
C {lab_pin.sym} 540 1010 0 0 {name=l99 sig_type=std_logic lab=vddb}
N 540 1060 560 1060 {lab=vddb}
C {lab_pin.sym} 560 1060 0 0 {name=l100 sig_type=std_logic lab=vddb}
T {diode at 80 uA, 2 uA/um like the output units} 460 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1060 0 0 {name=MPU2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 1090 960 1110 {lab=pg2}
C {lab_pin.sym} 960 1110 0 0 {name=l101 sig_type=std_logic lab=pg2}
N 920 1060 900 1060 {lab=en}
C {lab_pin.sym} 900 1060 0 1 {name=l102 sig_type=std_logic lab=en}
N 960 1030 960 1010 {lab=vddb}
C {lab_pin.sym} 960 1010 0 0 {name=l103 sig_type=std_logic lab=vddb}
N 960 1060 980 1060 {lab=vddb}
C {lab_pin.sym} 980 1060 0 0 {name=l104 sig_type=std_logic lab=vddb}
T {off: gate line to vddb} 880 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1060 0 0 {name=MO2[20:0] l=0.5u w=78u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 1090 1380 1110 {lab=rep2}
C {lab_pin.sym} 1380 1110 0 0 {name=l105 sig_type=std_logic lab=rep2}
N 1340 1060 1320 1060 {lab=pg2}
C {lab_pin.sym} 1320 1060 0 1 {name=l106 sig_type=std_logic lab=pg2}
N 1380 1030 1380 1010 {lab=vddb}
C {lab_pin.sym} 1380 1010 0 0 {name=l107 sig_type=std_logic lab=vddb}
N 1380 1060 1400 1060 {lab=vddb}
C {lab_pin.sym} 1400 1060 0 0 {name=l108 sig_type=std_logic lab=vddb}
T {21 base units: 84% of nominal} 1300 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1060 0 0 {name=MT22[3:0] l=0.5u w=78u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 1090 1800 1110 {lab=rep2}
C {lab_pin.sym} 1800 1110 0 0 {name=l109 sig_type=std_logic lab=rep2}
N 1760 1060 1740 1060 {lab=g22}
C {lab_pin.sym} 1740 1060 0 1 {name=l110 sig_type=std_logic lab=g22}
N 1800 1030 1800 1010 {lab=vddb}
C {lab_pin.sym} 1800 1010 0 0 {name=l111 sig_type=std_logic lab=vddb}
N 1800 1060 1820 1060 {lab=vddb}
C {lab_pin.sym} 1820 1060 0 0 {name=l112 sig_type=std_logic lab=vddb}
T {trim2: 4 units, 16%} 1720 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1060 0 0 {name=MT21[1:0] l=0.5u w=78u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 1090 2220 1110 {lab=rep2}
C {lab_pin.sym} 2220 1110 0 0 {name=l113 sig_type=std_logic lab=rep2}
N 2180 1060 2160 1060 {lab=g21}
C {lab_pin.sym} 2160 1060 0 1 {name=l114 sig_type=std_logic lab=g21}
N 2220 1030 2220 1010 {lab=vddb}
C {lab_pin.sym} 2220 1010 0 0 {name=l115 sig_type=std_logic lab=vddb}
N 2220 1060 2240 1060 {lab=vddb}
C {lab_pin.sym} 2240 1060 0 0 {name=l116 sig_type=std_logic lab=vddb}
T {trim1: 2 units, 8%} 2140 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1060 0 0 {name=MT20 l=0.5u w=78u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 1090 2640 1110 {lab=rep2}
C {lab_pin.sym} 2640 1110 0 0 {name=l117 sig_type=std_logic lab=rep2}
N 2600 1060 2580 1060 {lab=g20}
C {lab_pin.sym} 2580 1060 0 1 {name=l118 sig_type=std_logic lab=g20}
N 2640 1030 2640 1010 {lab=vddb}
C {lab_pin.sym} 2640 1010 0 0 {name=l119 sig_type=std_logic lab=vddb}
N 2640 1060 2660 1060 {lab=vddb}
C {lab_pin.sym} 2660 1060 0 0 {name=l120 sig_type=std_logic lab=vddb}
T {trim0: 1 unit, 4%} 2560 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 1060 0 0 {name=MIB2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 1090 3060 1110 {lab=ib2}
C {lab_pin.sym} 3060 1110 0 0 {name=l121 sig_type=std_logic lab=ib2}
N 3020 1060 3000 1060 {lab=pg2}
C {lab_pin.sym} 3000 1060 0 1 {name=l122 sig_type=std_logic lab=pg2}
N 3060 1030 3060 1010 {lab=vddb}
C {lab_pin.sym} 3060 1010 0 0 {name=l123 sig_type=std_logic lab=vddb}
N 3060 1060 3080 1060 {lab=vddb}
C {lab_pin.sym} 3080 1060 0 0 {name=l124 sig_type=std_logic lab=vddb}
T {op-amp bias 10 uA} 2980 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1380 0 0 {name=MHU2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1410 120 1430 {lab=hu2}
C {lab_pin.sym} 120 1430 0 0 {name=l125 sig_type=std_logic lab=hu2}
N 80 1380 60 1380 {lab=en}
C {lab_pin.sym} 60 1380 0 1 {name=l126 sig_type=std_logic lab=en}
N 120 1350 120 1330 {lab=vddb}
C {lab_pin.sym} 120 1330 0 0 {name=l127 sig_type=std_logic lab=vddb}
N 120 1380 140 1380 {lab=vddb}
C {lab_pin.sym} 140 1380 0 0 {name=l128 sig_type=std_logic lab=vddb}
T {hold switch, on when en low} 40 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 1380 0 0 {name=RU2 w=1e-6 l=8.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 520 1350 520 1330 {lab=hu2}
C {lab_pin.sym} 520 1330 0 0 {name=l129 sig_type=std_logic lab=hu2}
N 520 1410 520 1430 {lab=vbase2}
C {lab_pin.sym} 520 1430 0 0 {name=l130 sig_type=std_logic lab=vbase2}
T {hold divider 12k over 8.6k: 0.5 V, 100 ns with the base-line caps} 460 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 940 1380 0 0 {name=RD2 w=1e-6 l=6.1e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 940 1350 940 1330 {lab=vbase2}
C {lab_pin.sym} 940 1330 0 0 {name=l131 sig_type=std_logic lab=vbase2}
N 940 1410 940 1430 {lab=hd2}
C {lab_pin.sym} 940 1430 0 0 {name=l132 sig_type=std_logic lab=hd2}
T {hold divider lower leg} 880 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1380 0 0 {name=MHD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 1350 1380 1330 {lab=hd2}
C {lab_pin.sym} 1380 1330 0 0 {name=l133 sig_type=std_logic lab=hd2}
N 1340 1380 1320 1380 {lab=enn}
C {lab_pin.sym} 1320 1380 0 1 {name=l134 sig_type=std_logic lab=enn}
N 1380 1410 1380 1430 {lab=gnd}
C {lab_pin.sym} 1380 1430 0 0 {name=l135 sig_type=std_logic lab=gnd}
N 1380 1380 1400 1380 {lab=gnd}
C {lab_pin.sym} 1400 1380 0 0 {name=l136 sig_type=std_logic lab=gnd}
T {hold switch, on when en low} 1300 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1380 0 0 {name=MSN20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 1350 1800 1330 {lab=g20}
C {lab_pin.sym} 1800 1330 0 0 {name=l137 sig_type=std_logic lab=g20}
N 1760 1380 1740 1380 {lab=trim0}
C {lab_pin.sym} 1740 1380 0 1 {name=l138 sig_type=std_logic lab=trim0}
N 1800 1410 1800 1430 {lab=pg2}
C {lab_pin.sym} 1800 1430 0 0 {name=l139 sig_type=std_logic lab=pg2}
N 1800 1380 1820 1380 {lab=gnd}
C {lab_pin.sym} 1820 1380 0 0 {name=l140 sig_type=std_logic lab=gnd}
T {transmission gate to the gate line} 1720 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1380 0 0 {name=MSP20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 1410 2220 1430 {lab=g20}
C {lab_pin.sym} 2220 1430 0 0 {name=l141 sig_type=std_logic lab=g20}
N 2180 1380 2160 1380 {lab=trimb0}
C {lab_pin.sym} 2160 1380 0 1 {name=l142 sig_type=std_logic lab=trimb0}
N 2220 1350 2220 1330 {lab=pg2}
C {lab_pin.sym} 2220 1330 0 0 {name=l143 sig_type=std_logic lab=pg2}
N 2220 1380 2240 1380 {lab=vddb}
C {lab_pin.sym} 2240 1380 0 0 {name=l144 sig_type=std_logic lab=vddb}
T {transmission gate to the gate line} 2140 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1380 0 0 {name=MSU20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 1410 2640 1430 {lab=g20}
C {lab_pin.sym} 2640 1430 0 0 {name=l145 sig_type=std_logic lab=g20}
N 2600 1380 2580 1380 {lab=trim0}
C {lab_pin.sym} 2580 1380 0 1 {name=l146 sig_type=std_logic lab=trim0}
N 2640 1350 2640 1330 {lab=vddb}
C {lab_pin.sym} 2640 1330 0 0 {name=l147 sig_type=std_logic lab=vddb}
N 2640 1380 2660 1380 {lab=vddb}
C {lab_pin.sym} 2660 1380 0 0 {name=l148 sig_type=std_logic lab=vddb}
T {bit low: trim leg gate to vddb} 2560 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 1380 0 0 {name=MSN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 1350 3060 1330 {lab=g21}
C {lab_pin.sym} 3060 1330 0 0 {name=l149 sig_type=std_logic lab=g21}
N 3020 1380 3000 1380 {lab=trim1}
C {lab_pin.sym} 3000 1380 0 1 {name=l150 sig_type=std_logic lab=trim1}
N 3060 1410 3060 1430 {lab=pg2}
C {lab_pin.sym} 3060 1430 0 0 {name=l151 sig_type=std_logic lab=pg2}
N 3060 1380 3080 1380 {lab=gnd}
C {lab_pin.sym} 3080 1380 0 0 {name=l152 sig_type=std_logic lab=gnd}
T {transmission gate to the gate line} 2980 1450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1700 0 0 {name=MSP21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1730 120 1750 {lab=g21}
C {lab_pin.sym} 120 1750 0 0 {name=l153 sig_type=std_logic lab=g21}
N 80 1700 60 1700 {lab=trimb1}
C {lab_pin.sym} 60 1700 0 1 {name=l154 sig_type=std_logic lab=trimb1}
N 120 1670 120 1650 {lab=pg2}
C {lab_pin.sym} 120 1650 0 0 {name=l155 sig_type=std_logic lab=pg2}
N 120 1700 140 1700 {lab=vddb}
C {lab_pin.sym} 140 1700 0 0 {name=l156 sig_type=std_logic lab=vddb}
T {transmission gate to the gate line} 40 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1700 0 0 {name=MSU21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 1730 540 1750 {lab=g21}
C {lab_pin.sym} 540 1750 0 0 {name=l157 sig_type=std_logic lab=g21}
N 500 1700 480 1700 {lab=trim1}
C {lab_pin.sym} 480 1700 0 1 {name=l158 sig_type=std_logic lab=trim1}
N 540 1670 540 1650 {lab=vddb}
C {lab_pin.sym} 540 1650 0 0 {name=l159 sig_type=std_logic lab=vddb}
N 540 1700 560 1700 {lab=vddb}
C {lab_pin.sym} 560 1700 0 0 {name=l160 sig_type=std_logic lab=vddb}
T {bit low: trim leg gate to vddb} 460 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1700 0 0 {name=MSN22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 1670 960 1650 {lab=g22}
C {lab_pin.sym} 960 1650 0 0 {name=l161 sig_type=std_logic lab=g22}
N 920 1700 900 1700 {lab=trim2}
C {lab_pin.sym} 900 1700 0 1 {name=l162 sig_type=std_logic lab=trim2}
N 960 1730 960 1750 {lab=pg2}
C {lab_pin.sym} 960 1750 0 0 {name=l163 sig_type=std_logic lab=pg2}
N 960 1700 980 1700 {lab=gnd}
C {lab_pin.sym} 980 1700 0 0 {name=l164 sig_type=std_logic lab=gnd}
T {transmission gate to the gate line} 880 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1700 0 0 {name=MSP22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 1730 1380 1750 {lab=g22}
C {lab_pin.sym} 1380 1750 0 0 {name=l165 sig_type=std_logic lab=g22}
N 1340 1700 1320 1700 {lab=trimb2}
C {lab_pin.sym} 1320 1700 0 1 {name=l166 sig_type=std_logic lab=trimb2}
N 1380 1670 1380 1650 {lab=pg2}
C {lab_pin.sym} 1380 1650 0 0 {name=l167 sig_type=std_logic lab=pg2}
N 1380 1700 1400 1700 {lab=vddb}
C {lab_pin.sym} 1400 1700 0 0 {name=l168 sig_type=std_logic lab=vddb}
T {transmission gate to the gate line} 1300 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1700 0 0 {name=MSU22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 1730 1800 1750 {lab=g22}
C {lab_pin.sym} 1800 1750 0 0 {name=l169 sig_type=std_logic lab=g22}
N 1760 1700 1740 1700 {lab=trim2}
C {lab_pin.sym} 1740 1700 0 1 {name=l170 sig_type=std_logic lab=trim2}
N 1800 1670 1800 1650 {lab=vddb}
C {lab_pin.sym} 1800 1650 0 0 {name=l171 sig_type=std_logic lab=vddb}
N 1800 1700 1820 1700 {lab=vddb}
C {lab_pin.sym} 1820 1700 0 0 {name=l172 sig_type=std_logic lab=vddb}
T {bit low: trim leg gate to vddb} 1720 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1700 0 0 {name=MN3[15:0] l=5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 1670 2220 1650 {lab=d3}
C {lab_pin.sym} 2220 1650 0 0 {name=l173 sig_type=std_logic lab=d3}
N 2180 1700 2160 1700 {lab=iref}
C {lab_pin.sym} 2160 1700 0 1 {name=l174 sig_type=std_logic lab=iref}
N 2220 1730 2220 1750 {lab=gnd}
C {lab_pin.sym} 2220 1750 0 0 {name=l175 sig_type=std_logic lab=gnd}
N 2220 1700 2240 1700 {lab=gnd}
C {lab_pin.sym} 2240 1700 0 0 {name=l176 sig_type=std_logic lab=gnd}
T {16 units, as many as the diode: 80 uA leg} 2140 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1700 0 0 {name=ME3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 1670 2640 1650 {lab=pg3}
C {lab_pin.sym} 2640 1650 0 0 {name=l177 sig_type=std_logic lab=pg3}
N 2600 1700 2580 1700 {lab=en}
C {lab_pin.sym} 2580 1700 0 1 {name=l178 sig_type=std_logic lab=en}
N 2640 1730 2640 1750 {lab=d3}
C {lab_pin.sym} 2640 1750 0 0 {name=l179 sig_type=std_logic lab=d3}
N 2640 1700 2660 1700 {lab=gnd}
C {lab_pin.sym} 2660 1700 0 0 {name=l180 sig_type=std_logic lab=gnd}
T {en switch in the leg} 2560 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 1700 0 0 {name=MPD3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 1730 3060 1750 {lab=pg3}
C {lab_pin.sym} 3060 1750 0 0 {name=l181 sig_type=std_logic lab=pg3}
N 3020 1700 3000 1700 {lab=pg3}
C {lab_pin.sym} 3000 1700 0 1 {name=l182 sig_type=std_logic lab=pg3}
N 3060 1670 3060 1650 {lab=vddb}
C {lab_pin.sym} 3060 1650 0 0 {name=l183 sig_type=std_logic lab=vddb}
N 3060 1700 3080 1700 {lab=vddb}
C {lab_pin.sym} 3080 1700 0 0 {name=l184 sig_type=std_logic lab=vddb}
T {diode at 80 uA, 2 uA/um like the output units} 2980 1770 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2020 0 0 {name=MPU3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 2050 120 2070 {lab=pg3}
C {lab_pin.sym} 120 2070 0 0 {name=l185 sig_type=std_logic lab=pg3}
N 80 2020 60 2020 {lab=en}
C {lab_pin.sym} 60 2020 0 1 {name=l186 sig_type=std_logic lab=en}
N 120 1990 120 1970 {lab=vddb}
C {lab_pin.sym} 120 1970 0 0 {name=l187 sig_type=std_logic lab=vddb}
N 120 2020 140 2020 {lab=vddb}
C {lab_pin.sym} 140 2020 0 0 {name=l188 sig_type=std_logic lab=vddb}
T {off: gate line to vddb} 40 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2020 0 0 {name=MO3[20:0] l=0.5u w=156u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 2050 540 2070 {lab=rep3}
C {lab_pin.sym} 540 2070 0 0 {name=l189 sig_type=std_logic lab=rep3}
N 500 2020 480 2020 {lab=pg3}
C {lab_pin.sym} 480 2020 0 1 {name=l190 sig_type=std_logic lab=pg3}
N 540 1990 540 1970 {lab=vddb}
C {lab_pin.sym} 540 1970 0 0 {name=l191 sig_type=std_logic lab=vddb}
N 540 2020 560 2020 {lab=vddb}
C {lab_pin.sym} 560 2020 0 0 {name=l192 sig_type=std_logic lab=vddb}
T {21 base units: 84% of nominal} 460 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2020 0 0 {name=MT32[3:0] l=0.5u w=156u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 2050 960 2070 {lab=rep3}
C {lab_pin.sym} 960 2070 0 0 {name=l193 sig_type=std_logic lab=rep3}
N 920 2020 900 2020 {lab=g32}
C {lab_pin.sym} 900 2020 0 1 {name=l194 sig_type=std_logic lab=g32}
N 960 1990 960 1970 {lab=vddb}
C {lab_pin.sym} 960 1970 0 0 {name=l195 sig_type=std_logic lab=vddb}
N 960 2020 980 2020 {lab=vddb}
C {lab_pin.sym} 980 2020 0 0 {name=l196 sig_type=std_logic lab=vddb}
T {trim2: 4 units, 16%} 880 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2020 0 0 {name=MT31[1:0] l=0.5u w=156u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 2050 1380 2070 {lab=rep3}
C {lab_pin.sym} 1380 2070 0 0 {name=l197 sig_type=std_logic lab=rep3}
N 1340 2020 1320 2020 {lab=g31}
C {lab_pin.sym} 1320 2020 0 1 {name=l198 sig_type=std_logic lab=g31}
N 1380 1990 1380 1970 {lab=vddb}
C {lab_pin.sym} 1380 1970 0 0 {name=l199 sig_type=std_logic lab=vddb}
N 1380 2020 1400 2020 {lab=vddb}
C {lab_pin.sym} 1400 2020 0 0 {name=l200 sig_type=std_logic lab=vddb}
T {trim1: 2 units, 8%} 1300 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2020 0 0 {name=MT30 l=0.5u w=156u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 2050 1800 2070 {lab=rep3}
C {lab_pin.sym} 1800 2070 0 0 {name=l201 sig_type=std_logic lab=rep3}
N 1760 2020 1740 2020 {lab=g30}
C {lab_pin.sym} 1740 2020 0 1 {name=l202 sig_type=std_logic lab=g30}
N 1800 1990 1800 1970 {lab=vddb}
C {lab_pin.sym} 1800 1970 0 0 {name=l203 sig_type=std_logic lab=vddb}
N 1800 2020 1820 2020 {lab=vddb}
C {lab_pin.sym} 1820 2020 0 0 {name=l204 sig_type=std_logic lab=vddb}
T {trim0: 1 unit, 4%} 1720 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2020 0 0 {name=MIB3 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 2050 2220 2070 {lab=ib3}
C {lab_pin.sym} 2220 2070 0 0 {name=l205 sig_type=std_logic lab=ib3}
N 2180 2020 2160 2020 {lab=pg3}
C {lab_pin.sym} 2160 2020 0 1 {name=l206 sig_type=std_logic lab=pg3}
N 2220 1990 2220 1970 {lab=vddb}
C {lab_pin.sym} 2220 1970 0 0 {name=l207 sig_type=std_logic lab=vddb}
N 2220 2020 2240 2020 {lab=vddb}
C {lab_pin.sym} 2240 2020 0 0 {name=l208 sig_type=std_logic lab=vddb}
T {op-amp bias 10 uA} 2140 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 2020 0 0 {name=MHU3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 2050 2640 2070 {lab=hu3}
C {lab_pin.sym} 2640 2070 0 0 {name=l209 sig_type=std_logic lab=hu3}
N 2600 2020 2580 2020 {lab=en}
C {lab_pin.sym} 2580 2020 0 1 {name=l210 sig_type=std_logic lab=en}
N 2640 1990 2640 1970 {lab=vddb}
C {lab_pin.sym} 2640 1970 0 0 {name=l211 sig_type=std_logic lab=vddb}
N 2640 2020 2660 2020 {lab=vddb}
C {lab_pin.sym} 2660 2020 0 0 {name=l212 sig_type=std_logic lab=vddb}
T {hold switch, on when en low} 2560 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3040 2020 0 0 {name=RU3 w=1e-6 l=8.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 3040 1990 3040 1970 {lab=hu3}
C {lab_pin.sym} 3040 1970 0 0 {name=l213 sig_type=std_logic lab=hu3}
N 3040 2050 3040 2070 {lab=vbase3}
C {lab_pin.sym} 3040 2070 0 0 {name=l214 sig_type=std_logic lab=vbase3}
T {hold divider 12k over 8.6k: 0.5 V, 100 ns with the base-line caps} 2980 2090 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 100 2340 0 0 {name=RD3 w=1e-6 l=6.1e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 100 2310 100 2290 {lab=vbase3}
C {lab_pin.sym} 100 2290 0 0 {name=l215 sig_type=std_logic lab=vbase3}
N 100 2370 100 2390 {lab=hd3}
C {lab_pin.sym} 100 2390 0 0 {name=l216 sig_type=std_logic lab=hd3}
T {hold divider lower leg} 40 2410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2340 0 0 {name=MHD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 2310 540 2290 {lab=hd3}
C {lab_pin.sym} 540 2290 0 0 {name=l217 sig_type=std_logic lab=hd3}
N 500 2340 480 2340 {lab=enn}
C {lab_pin.sym} 480 2340 0 1 {name=l218 sig_type=std_logic lab=enn}
N 540 2370 540 2390 {lab=gnd}
C {lab_pin.sym} 540 2390 0 0 {name=l219 sig_type=std_logic lab=gnd}
N 540 2340 560 2340 {lab=gnd}
C {lab_pin.sym} 560 2340 0 0 {name=l220 sig_type=std_logic lab=gnd}
T {hold switch, on when en low} 460 2410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2340 0 0 {name=MSN30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 2310 960 2290 {lab=g30}
C {lab_pin.sym} 960 2290 0 0 {name=l221 sig_type=std_logic lab=g30}
N 920 2340 900 2340 {lab=trim0}
C {lab_pin.sym} 900 2340 0 1 {name=l222 sig_type=std_logic lab=trim0}
N 960 2370 960 2390 {lab=pg3}
C {lab_pin.sym} 960 2390 0 0 {name=l223 sig_type=std_logic lab=pg3}
N 960 2340 980 2340 {lab=gnd}
C {lab_pin.sym} 980 2340 0 0 {name=l224 sig_type=std_logic lab=gnd}
T {transmission gate to the gate line} 880 2410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2340 0 0 {name=MSP30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 2370 1380 2390 {lab=g30}
C {lab_pin.sym} 1380 2390 0 0 {name=l225 sig_type=std_logic lab=g30}
N 1340 2340 1320 2340 {lab=trimb0}
C {lab_pin.sym} 1320 2340 0 1 {name=l226 sig_type=std_logic lab=trimb0}
N 1380 2310 1380 2290 {lab=pg3}
C {lab_pin.sym} 1380 2290 0 0 {name=l227 sig_type=std_logic lab=pg3}
N 1380 2340 1400 2340 {lab=vddb}
C {lab_pin.sym} 1400 2340 0 0 {name=l228 sig_type=std_logic lab=vddb}
T {transmission gate to the gate line} 1300 2410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 2340 0 0 {name=MSU30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 2370 1800 2390 {lab=g30}
C {lab_pin.sym} 1800 2390 0 0 {name=l229 sig_type=std_logic lab=g30}
N 1760 2340 1740 2340 {lab=trim0}
C {lab_pin.sym} 1740 2340 0 1 {name=l230 sig_type=std_logic lab=trim0}
N 1800 2310 1800 2290 {lab=vddb}
C {lab_pin.sym} 1800 2290 0 0 {name=l231 sig_type=std_logic lab=vddb}
N 1800 2340 1820 2340 {lab=vddb}
C {lab_pin.sym} 1820 2340 0 0 {name=l232 sig_type=std_logic lab=vddb}
T {bit low: trim leg gate to vddb} 1720 2410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2340 0 0 {name=MSN31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 2310 2220 2290 {lab=g31}
C {lab_pin.sym} 2220 2290 0 0 {name=l233 sig_type=std_logic lab=g31}
N 2180 2340 2160 2340 {lab=trim1}
C {lab_pin.sym} 2160 2340 0 1 {name=l234 sig_type=std_logic lab=trim1}
N 2220 2370 2220 2390 {lab=pg3}
C {lab_pin.sym} 2220 2390 0 0 {name=l235 sig_type=std_logic lab=pg3}
N 2220 2340 2240 2340 {lab=gnd}
C {lab_pin.sym} 2240 2340 0 0 {name=l236 sig_type=std_logic lab=gnd}
T {transmission gate to the gate line} 2140 2410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 2340 0 0 {name=MSP31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 2370 2640 2390 {lab=g31}
C {lab_pin.sym} 2640 2390 0 0 {name=l237 sig_type=std_logic lab=g31}
N 2600 2340 2580 2340 {lab=trimb1}
C {lab_pin.sym} 2580 2340 0 1 {name=l238 sig_type=std_logic lab=trimb1}
N 2640 2310 2640 2290 {lab=pg3}
C {lab_pin.sym} 2640 2290 0 0 {name=l239 sig_type=std_logic lab=pg3}
N 2640 2340 2660 2340 {lab=vddb}
C {lab_pin.sym} 2660 2340 0 0 {name=l240 sig_type=std_logic lab=vddb}
T {transmission gate to the gate line} 2560 2410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 2340 0 0 {name=MSU31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 2370 3060 2390 {lab=g31}
C {lab_pin.sym} 3060 2390 0 0 {name=l241 sig_type=std_logic lab=g31}
N 3020 2340 3000 2340 {lab=trim1}
C {lab_pin.sym} 3000 2340 0 1 {name=l242 sig_type=std_logic lab=trim1}
N 3060 2310 3060 2290 {lab=vddb}
C {lab_pin.sym} 3060 2290 0 0 {name=l243 sig_type=std_logic lab=vddb}
N 3060 2340 3080 2340 {lab=vddb}
C {lab_pin.sym} 3080 2340 0 0 {name=l244 sig_type=std_logic lab=vddb}
T {bit low: trim leg gate to vddb} 2980 2410 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2660 0 0 {name=MSN32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 2630 120 2610 {lab=g32}
C {lab_pin.sym} 120 2610 0 0 {name=l245 sig_type=std_logic lab=g32}
N 80 2660 60 2660 {lab=trim2}
C {lab_pin.sym} 60 2660 0 1 {name=l246 sig_type=std_logic lab=trim2}
N 120 2690 120 2710 {lab=pg3}
C {lab_pin.sym} 120 2710 0 0 {name=l247 sig_type=std_logic lab=pg3}
N 120 2660 140 2660 {lab=gnd}
C {lab_pin.sym} 140 2660 0 0 {name=l248 sig_type=std_logic lab=gnd}
T {transmission gate to the gate line} 40 2730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2660 0 0 {name=MSP32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 2690 540 2710 {lab=g32}
C {lab_pin.sym} 540 2710 0 0 {name=l249 sig_type=std_logic lab=g32}
N 500 2660 480 2660 {lab=trimb2}
C {lab_pin.sym} 480 2660 0 1 {name=l250 sig_type=std_logic lab=trimb2}
N 540 2630 540 2610 {lab=pg3}
C {lab_pin.sym} 540 2610 0 0 {name=l251 sig_type=std_logic lab=pg3}
N 540 2660 560 2660 {lab=vddb}
C {lab_pin.sym} 560 2660 0 0 {name=l252 sig_type=std_logic lab=vddb}
T {transmission gate to the gate line} 460 2730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2660 0 0 {name=MSU32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 2690 960 2710 {lab=g32}
C {lab_pin.sym} 960 2710 0 0 {name=l253 sig_type=std_logic lab=g32}
N 920 2660 900 2660 {lab=trim2}
C {lab_pin.sym} 900 2660 0 1 {name=l254 sig_type=std_logic lab=trim2}
N 960 2630 960 2610 {lab=vddb}
C {lab_pin.sym} 960 2610 0 0 {name=l255 sig_type=std_logic lab=vddb}
N 960 2660 980 2660 {lab=vddb}
C {lab_pin.sym} 980 2660 0 0 {name=l256 sig_type=std_logic lab=vddb}
T {bit low: trim leg gate to vddb} 880 2730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2660 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 2690 1380 2710 {lab=trimb0}
C {lab_pin.sym} 1380 2710 0 0 {name=l257 sig_type=std_logic lab=trimb0}
N 1340 2660 1320 2660 {lab=trim0}
C {lab_pin.sym} 1320 2660 0 1 {name=l258 sig_type=std_logic lab=trim0}
N 1380 2630 1380 2610 {lab=vddb}
C {lab_pin.sym} 1380 2610 0 0 {name=l259 sig_type=std_logic lab=vddb}
N 1380 2660 1400 2660 {lab=vddb}
C {lab_pin.sym} 1400 2660 0 0 {name=l260 sig_type=std_logic lab=vddb}
T {trim inverter} 1300 2730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 2660 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 2630 1800 2610 {lab=trimb0}
C {lab_pin.sym} 1800 2610 0 0 {name=l261 sig_type=std_logic lab=trimb0}
N 1760 2660 1740 2660 {lab=trim0}
C {lab_pin.sym} 1740 2660 0 1 {name=l262 sig_type=std_logic lab=trim0}
N 1800 2690 1800 2710 {lab=gnd}
C {lab_pin.sym} 1800 2710 0 0 {name=l263 sig_type=std_logic lab=gnd}
N 1800 2660 1820 2660 {lab=gnd}
C {lab_pin.sym} 1820 2660 0 0 {name=l264 sig_type=std_logic lab=gnd}
T {trim inverter} 1720 2730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2660 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 2690 2220 2710 {lab=trimb1}
C {lab_pin.sym} 2220 2710 0 0 {name=l265 sig_type=std_logic lab=trimb1}
N 2180 2660 2160 2660 {lab=trim1}
C {lab_pin.sym} 2160 2660 0 1 {name=l266 sig_type=std_logic lab=trim1}
N 2220 2630 2220 2610 {lab=vddb}
C {lab_pin.sym} 2220 2610 0 0 {name=l267 sig_type=std_logic lab=vddb}
N 2220 2660 2240 2660 {lab=vddb}
C {lab_pin.sym} 2240 2660 0 0 {name=l268 sig_type=std_logic lab=vddb}
T {trim inverter} 2140 2730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 2660 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 2630 2640 2610 {lab=trimb1}
C {lab_pin.sym} 2640 2610 0 0 {name=l269 sig_type=std_logic lab=trimb1}
N 2600 2660 2580 2660 {lab=trim1}
C {lab_pin.sym} 2580 2660 0 1 {name=l270 sig_type=std_logic lab=trim1}
N 2640 2690 2640 2710 {lab=gnd}
C {lab_pin.sym} 2640 2710 0 0 {name=l271 sig_type=std_logic lab=gnd}
N 2640 2660 2660 2660 {lab=gnd}
C {lab_pin.sym} 2660 2660 0 0 {name=l272 sig_type=std_logic lab=gnd}
T {trim inverter} 2560 2730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 2660 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 2690 3060 2710 {lab=trimb2}
C {lab_pin.sym} 3060 2710 0 0 {name=l273 sig_type=std_logic lab=trimb2}
N 3020 2660 3000 2660 {lab=trim2}
C {lab_pin.sym} 3000 2660 0 1 {name=l274 sig_type=std_logic lab=trim2}
N 3060 2630 3060 2610 {lab=vddb}
C {lab_pin.sym} 3060 2610 0 0 {name=l275 sig_type=std_logic lab=vddb}
N 3060 2660 3080 2660 {lab=vddb}
C {lab_pin.sym} 3080 2660 0 0 {name=l276 sig_type=std_logic lab=vddb}
T {trim inverter} 2980 2730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2980 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 2950 120 2930 {lab=trimb2}
C {lab_pin.sym} 120 2930 0 0 {name=l277 sig_type=std_logic lab=trimb2}
N 80 2980 60 2980 {lab=trim2}
C {lab_pin.sym} 60 2980 0 1 {name=l278 sig_type=std_logic lab=trim2}
N 120 3010 120 3030 {lab=gnd}
C {lab_pin.sym} 120 3030 0 0 {name=l279 sig_type=std_logic lab=gnd}
N 120 2980 140 2980 {lab=gnd}
C {lab_pin.sym} 140 2980 0 0 {name=l280 sig_type=std_logic lab=gnd}
T {trim inverter} 40 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2980 0 0 {name=MDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 3010 540 3030 {lab=enn}
C {lab_pin.sym} 540 3030 0 0 {name=l281 sig_type=std_logic lab=enn}
N 500 2980 480 2980 {lab=en}
C {lab_pin.sym} 480 2980 0 1 {name=l282 sig_type=std_logic lab=en}
N 540 2950 540 2930 {lab=vddb}
C {lab_pin.sym} 540 2930 0 0 {name=l283 sig_type=std_logic lab=vddb}
N 540 2980 560 2980 {lab=vddb}
C {lab_pin.sym} 560 2980 0 0 {name=l284 sig_type=std_logic lab=vddb}
T {en inverter} 460 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2980 0 0 {name=MDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 2950 960 2930 {lab=enn}
C {lab_pin.sym} 960 2930 0 0 {name=l285 sig_type=std_logic lab=enn}
N 920 2980 900 2980 {lab=en}
C {lab_pin.sym} 900 2980 0 1 {name=l286 sig_type=std_logic lab=en}
N 960 3010 960 3030 {lab=gnd}
C {lab_pin.sym} 960 3030 0 0 {name=l287 sig_type=std_logic lab=gnd}
N 960 2980 980 2980 {lab=gnd}
C {lab_pin.sym} 980 2980 0 0 {name=l288 sig_type=std_logic lab=gnd}
T {en inverter} 880 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2980 0 0 {name=MDP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 3010 1380 3030 {lab=dr}
C {lab_pin.sym} 1380 3030 0 0 {name=l289 sig_type=std_logic lab=dr}
N 1340 2980 1320 2980 {lab=enn}
C {lab_pin.sym} 1320 2980 0 1 {name=l290 sig_type=std_logic lab=enn}
N 1380 2950 1380 2930 {lab=vddb}
C {lab_pin.sym} 1380 2930 0 0 {name=l291 sig_type=std_logic lab=vddb}
N 1380 2980 1400 2980 {lab=vddb}
C {lab_pin.sym} 1400 2980 0 0 {name=l292 sig_type=std_logic lab=vddb}
T {charges the delay node} 1300 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1780 2980 0 0 {name=RDL w=0.5e-6 l=35e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 1780 2950 1780 2930 {lab=dr}
C {lab_pin.sym} 1780 2930 0 0 {name=l293 sig_type=std_logic lab=dr}
N 1780 3010 1780 3030 {lab=dl}
C {lab_pin.sym} 1780 3030 0 0 {name=l294 sig_type=std_logic lab=dl}
T {delay 100k with 1.5 pF: en_op about 100 ns after en} 1720 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2200 2980 0 0 {name=CDL model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
N 2200 2950 2200 2930 {lab=dl}
C {lab_pin.sym} 2200 2930 0 0 {name=l295 sig_type=std_logic lab=dl}
N 2200 3010 2200 3030 {lab=gnd}
C {lab_pin.sym} 2200 3030 0 0 {name=l296 sig_type=std_logic lab=gnd}
T {delay 1.5 pF} 2140 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 2980 0 0 {name=MDN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2640 2950 2640 2930 {lab=dl}
C {lab_pin.sym} 2640 2930 0 0 {name=l297 sig_type=std_logic lab=dl}
N 2600 2980 2580 2980 {lab=enn}
C {lab_pin.sym} 2580 2980 0 1 {name=l298 sig_type=std_logic lab=enn}
N 2640 3010 2640 3030 {lab=gnd}
C {lab_pin.sym} 2640 3030 0 0 {name=l299 sig_type=std_logic lab=gnd}
N 2640 2980 2660 2980 {lab=gnd}
C {lab_pin.sym} 2660 2980 0 0 {name=l300 sig_type=std_logic lab=gnd}
T {discharges the delay node at en low} 2560 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 2980 0 0 {name=MDP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 3010 3060 3030 {lab=enb_op}
C {lab_pin.sym} 3060 3030 0 0 {name=l301 sig_type=std_logic lab=enb_op}
N 3020 2980 3000 2980 {lab=dl}
C {lab_pin.sym} 3000 2980 0 1 {name=l302 sig_type=std_logic lab=dl}
N 3060 2950 3060 2930 {lab=vddb}
C {lab_pin.sym} 3060 2930 0 0 {name=l303 sig_type=std_logic lab=vddb}
N 3060 2980 3080 2980 {lab=vddb}
C {lab_pin.sym} 3080 2980 0 0 {name=l304 sig_type=std_logic lab=vddb}
T {long L: slow input edge} 2980 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3300 0 0 {name=MDN3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 3270 120 3250 {lab=enb_op}
C {lab_pin.sym} 120 3250 0 0 {name=l305 sig_type=std_logic lab=enb_op}
N 80 3300 60 3300 {lab=dl}
C {lab_pin.sym} 60 3300 0 1 {name=l306 sig_type=std_logic lab=dl}
N 120 3330 120 3350 {lab=gnd}
C {lab_pin.sym} 120 3350 0 0 {name=l307 sig_type=std_logic lab=gnd}
N 120 3300 140 3300 {lab=gnd}
C {lab_pin.sym} 140 3300 0 0 {name=l308 sig_type=std_logic lab=gnd}
T {long L: slow input edge} 40 3370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3300 0 0 {name=MDP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 3330 540 3350 {lab=en_op}
C {lab_pin.sym} 540 3350 0 0 {name=l309 sig_type=std_logic lab=en_op}
N 500 3300 480 3300 {lab=enb_op}
C {lab_pin.sym} 480 3300 0 1 {name=l310 sig_type=std_logic lab=enb_op}
N 540 3270 540 3250 {lab=vddb}
C {lab_pin.sym} 540 3250 0 0 {name=l311 sig_type=std_logic lab=vddb}
N 540 3300 560 3300 {lab=vddb}
C {lab_pin.sym} 560 3300 0 0 {name=l312 sig_type=std_logic lab=vddb}
T {output inverter} 460 3370 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3300 0 0 {name=MDN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 3270 960 3250 {lab=en_op}
C {lab_pin.sym} 960 3250 0 0 {name=l313 sig_type=std_logic lab=en_op}
N 920 3300 900 3300 {lab=enb_op}
C {lab_pin.sym} 900 3300 0 1 {name=l314 sig_type=std_logic lab=enb_op}
N 960 3330 960 3350 {lab=gnd}
C {lab_pin.sym} 960 3350 0 0 {name=l315 sig_type=std_logic lab=gnd}
N 960 3300 980 3300 {lab=gnd}
C {lab_pin.sym} 980 3300 0 0 {name=l316 sig_type=std_logic lab=gnd}
T {output inverter} 880 3370 0 0 0.18 0.18 {}
