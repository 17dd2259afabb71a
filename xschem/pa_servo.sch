v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_servo} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} 0 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} 120 -160 0 0 {name=p2 lab=inn}
C {opin.sym} 240 -160 0 0 {name=p3 lab=out}
C {iopin.sym} 360 -160 0 0 {name=p4 lab=ib}
C {ipin.sym} 480 -160 0 0 {name=p5 lab=en}
C {ipin.sym} 600 -160 0 0 {name=p6 lab=enb}
C {iopin.sym} 720 -160 0 0 {name=p7 lab=vddb}
C {iopin.sym} 840 -160 0 0 {name=p8 lab=gnd}
C {ipin.sym} 960 -160 0 0 {name=p9 lab=pre}
T {Two-stage Miller op-amp with split-tail degeneration and dead-zone slew boost.} 0 -420 0 0 0.3 0.3 {}
T {en low: x and y to vddb, bias line to gnd; the output then sources nothing.} 0 -460 0 0 0.3 0.3 {}
T {pre high (replica pre-bias): the degeneration is shorted, so x reaches its operating point before the hand-over and the Miller capacitor does not kick the base line.} 0 -500 0 0 0.3 0.3 {}
T {pre high and en high: x is clamped near the output PMOS's operating point, so the output stage already conducts when the replica switches open, whichever side of vcc the base line sits.} 0 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 70 120 50 {lab=ib}
C {lab_pin.sym} 120 50 0 0 {name=l1 sig_type=std_logic lab=ib}
N 80 100 60 100 {lab=ib}
C {lab_pin.sym} 60 100 0 1 {name=l2 sig_type=std_logic lab=ib}
N 120 130 120 150 {lab=gnd}
C {lab_pin.sym} 120 150 0 0 {name=l3 sig_type=std_logic lab=gnd}
N 120 100 140 100 {lab=gnd}
C {lab_pin.sym} 140 100 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {bias diode, 10 uA from pa_bias_ref} 40 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MT1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 70 540 50 {lab=sp}
C {lab_pin.sym} 540 50 0 0 {name=l5 sig_type=std_logic lab=sp}
N 500 100 480 100 {lab=ib}
C {lab_pin.sym} 480 100 0 1 {name=l6 sig_type=std_logic lab=ib}
N 540 130 540 150 {lab=gnd}
C {lab_pin.sym} 540 150 0 0 {name=l7 sig_type=std_logic lab=gnd}
N 540 100 560 100 {lab=gnd}
C {lab_pin.sym} 560 100 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {split tail, 10 uA a side} 460 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MT2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 70 960 50 {lab=sn}
C {lab_pin.sym} 960 50 0 0 {name=l9 sig_type=std_logic lab=sn}
N 920 100 900 100 {lab=ib}
C {lab_pin.sym} 900 100 0 1 {name=l10 sig_type=std_logic lab=ib}
N 960 130 960 150 {lab=gnd}
C {lab_pin.sym} 960 150 0 0 {name=l11 sig_type=std_logic lab=gnd}
N 960 100 980 100 {lab=gnd}
C {lab_pin.sym} 980 100 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {split tail, 10 uA a side} 880 170 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1360 100 0 0 {name=RDEG w=0.5e-6 l=90e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 1360 70 1360 50 {lab=sp}
C {lab_pin.sym} 1360 50 0 0 {name=l13 sig_type=std_logic lab=sp}
N 1360 130 1360 150 {lab=sn}
C {lab_pin.sym} 1360 150 0 0 {name=l14 sig_type=std_logic lab=sn}
T {about 270k between the tails: low input gm for the loop crossover} 1300 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 100 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 70 1800 50 {lab=x}
C {lab_pin.sym} 1800 50 0 0 {name=l15 sig_type=std_logic lab=x}
N 1760 100 1740 100 {lab=inp}
C {lab_pin.sym} 1740 100 0 1 {name=l16 sig_type=std_logic lab=inp}
N 1800 130 1800 150 {lab=sp}
C {lab_pin.sym} 1800 150 0 0 {name=l17 sig_type=std_logic lab=sp}
N 1800 100 1820 100 {lab=gnd}
C {lab_pin.sym} 1820 100 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {input pair, inputs near vcc} 1720 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 70 2220 50 {lab=y}
C {lab_pin.sym} 2220 50 0 0 {name=l19 sig_type=std_logic lab=y}
N 2180 100 2160 100 {lab=inn}
C {lab_pin.sym} 2160 100 0 1 {name=l20 sig_type=std_logic lab=inn}
N 2220 130 2220 150 {lab=sn}
C {lab_pin.sym} 2220 150 0 0 {name=l21 sig_type=std_logic lab=sn}
N 2220 100 2240 100 {lab=gnd}
C {lab_pin.sym} 2240 100 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {input pair, inputs near vcc} 2140 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 100 0 0 {name=M3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 130 2640 150 {lab=y}
C {lab_pin.sym} 2640 150 0 0 {name=l23 sig_type=std_logic lab=y}
N 2600 100 2580 100 {lab=y}
C {lab_pin.sym} 2580 100 0 1 {name=l24 sig_type=std_logic lab=y}
N 2640 70 2640 50 {lab=vddb}
C {lab_pin.sym} 2640 50 0 0 {name=l25 sig_type=std_logic lab=vddb}
N 2640 100 2660 100 {lab=vddb}
C {lab_pin.sym} 2660 100 0 0 {name=l26 sig_type=std_logic lab=vddb}
T {mirror load, low Vsg for vddb 1.14 V} 2560 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 100 0 0 {name=M4 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 130 3060 150 {lab=x}
C {lab_pin.sym} 3060 150 0 0 {name=l27 sig_type=std_logic lab=x}
N 3020 100 3000 100 {lab=y}
C {lab_pin.sym} 3000 100 0 1 {name=l28 sig_type=std_logic lab=y}
N 3060 70 3060 50 {lab=vddb}
C {lab_pin.sym} 3060 50 0 0 {name=l29 sig_type=std_logic lab=vddb}
N 3060 100 3080 100 {lab=vddb}
C {lab_pin.sym} 3080 100 0 0 {name=l30 sig_type=std_logic lab=vddb}
T {mirror load} 2980 170 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MTA l=4u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 390 120 370 {lab=ta}
C {lab_pin.sym} 120 370 0 0 {name=l31 sig_type=std_logic lab=ta}
N 80 420 60 420 {lab=ib}
C {lab_pin.sym} 60 420 0 1 {name=l32 sig_type=std_logic lab=ib}
N 120 450 120 470 {lab=gnd}
C {lab_pin.sym} 120 470 0 0 {name=l33 sig_type=std_logic lab=gnd}
N 120 420 140 420 {lab=gnd}
C {lab_pin.sym} 140 420 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {boost tail, 45 uA} 40 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=MA1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 390 540 370 {lab=x}
C {lab_pin.sym} 540 370 0 0 {name=l35 sig_type=std_logic lab=x}
N 500 420 480 420 {lab=inp}
C {lab_pin.sym} 480 420 0 1 {name=l36 sig_type=std_logic lab=inp}
N 540 450 540 470 {lab=ta}
C {lab_pin.sym} 540 470 0 0 {name=l37 sig_type=std_logic lab=ta}
N 540 420 560 420 {lab=gnd}
C {lab_pin.sym} 560 420 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {boost pair 1:100, about 170 mV dead zone; W/L 4 carries the whole tail when driven} 460 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 420 0 0 {name=MA2 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 390 960 370 {lab=vddb}
C {lab_pin.sym} 960 370 0 0 {name=l39 sig_type=std_logic lab=vddb}
N 920 420 900 420 {lab=inn}
C {lab_pin.sym} 900 420 0 1 {name=l40 sig_type=std_logic lab=inn}
N 960 450 960 470 {lab=ta}
C {lab_pin.sym} 960 470 0 0 {name=l41 sig_type=std_logic lab=ta}
N 960 420 980 420 {lab=gnd}
C {lab_pin.sym} 980 420 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {boost pair dump side} 880 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 420 0 0 {name=MTB l=4u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 390 1380 370 {lab=tb}
C {lab_pin.sym} 1380 370 0 0 {name=l43 sig_type=std_logic lab=tb}
N 1340 420 1320 420 {lab=ib}
C {lab_pin.sym} 1320 420 0 1 {name=l44 sig_type=std_logic lab=ib}
N 1380 450 1380 470 {lab=gnd}
C {lab_pin.sym} 1380 470 0 0 {name=l45 sig_type=std_logic lab=gnd}
N 1380 420 1400 420 {lab=gnd}
C {lab_pin.sym} 1400 420 0 0 {name=l46 sig_type=std_logic lab=gnd}
T {boost tail, 45 uA} 1300 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 420 0 0 {name=MB1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 390 1800 370 {lab=y}
C {lab_pin.sym} 1800 370 0 0 {name=l47 sig_type=std_logic lab=y}
N 1760 420 1740 420 {lab=inn}
C {lab_pin.sym} 1740 420 0 1 {name=l48 sig_type=std_logic lab=inn}
N 1800 450 1800 470 {lab=tb}
C {lab_pin.sym} 1800 470 0 0 {name=l49 sig_type=std_logic lab=tb}
N 1800 420 1820 420 {lab=gnd}
C {lab_pin.sym} 1820 420 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {boost pair 1:100, opposite sense} 1720 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 420 0 0 {name=MB2 l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 390 2220 370 {lab=vddb}
C {lab_pin.sym} 2220 370 0 0 {name=l51 sig_type=std_logic lab=vddb}
N 2180 420 2160 420 {lab=inp}
C {lab_pin.sym} 2160 420 0 1 {name=l52 sig_type=std_logic lab=inp}
N 2220 450 2220 470 {lab=tb}
C {lab_pin.sym} 2220 470 0 0 {name=l53 sig_type=std_logic lab=tb}
N 2220 420 2240 420 {lab=gnd}
C {lab_pin.sym} 2240 420 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {boost pair dump side} 2140 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 420 0 0 {name=M5 l=0.26u w=480u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 450 2640 470 {lab=out}
C {lab_pin.sym} 2640 470 0 0 {name=l55 sig_type=std_logic lab=out}
N 2600 420 2580 420 {lab=x}
C {lab_pin.sym} 2580 420 0 1 {name=l56 sig_type=std_logic lab=x}
N 2640 390 2640 370 {lab=vddb}
C {lab_pin.sym} 2640 370 0 0 {name=l57 sig_type=std_logic lab=vddb}
N 2640 420 2660 420 {lab=vddb}
C {lab_pin.sym} 2660 420 0 0 {name=l58 sig_type=std_logic lab=vddb}
T {output PMOS, three times the width that the operating point needs: slew reserve for start-up and a higher output pole} 2560 490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 420 0 0 {name=M6 l=2u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 390 3060 370 {lab=out}
C {lab_pin.sym} 3060 370 0 0 {name=l59 sig_type=std_logic lab=out}
N 3020 420 3000 420 {lab=sink}
C {lab_pin.sym} 3000 420 0 1 {name=l60 sig_type=std_logic lab=sink}
N 3060 450 3060 470 {lab=gnd}
C {lab_pin.sym} 3060 470 0 0 {name=l61 sig_type=std_logic lab=gnd}
N 3060 420 3080 420 {lab=gnd}
C {lab_pin.sym} 3080 420 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {output sink, 450 uA: takes the 330 uA of boost that the detector clamp can send into a centre tap, with margin; at half the bias diode length its 180 um2 of gate loads the reference line little more than a 10x sink of full length} 2980 490 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3460 420 0 0 {name=RSINK w=0.5e-6 l=184e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 3460 390 3460 370 {lab=ib}
C {lab_pin.sym} 3460 370 0 0 {name=l115 sig_type=std_logic lab=ib}
N 3460 450 3460 470 {lab=sink}
C {lab_pin.sym} 3460 470 0 0 {name=l116 sig_type=std_logic lab=sink}
T {500k into the sink gate, near 1 us with its gate: at turn-on the sink follows the output PMOS instead of leading it and pulling the base line down, which dipped the stage-3 current by up to 16% with 150k or less} 3400 490 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 100 740 0 0 {name=RZ w=1e-6 l=30e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 100 710 100 690 {lab=out}
C {lab_pin.sym} 100 690 0 0 {name=l63 sig_type=std_logic lab=out}
N 100 770 100 790 {lab=cz}
C {lab_pin.sym} 100 790 0 0 {name=l64 sig_type=std_logic lab=cz}
T {nulling resistor 7.8k: zero near 4 MHz under the base-line pole} 40 810 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 740 0 0 {name=CC model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
N 520 710 520 690 {lab=cz}
C {lab_pin.sym} 520 690 0 0 {name=l65 sig_type=std_logic lab=cz}
N 520 770 520 790 {lab=x}
C {lab_pin.sym} 520 790 0 0 {name=l66 sig_type=std_logic lab=x}
T {Miller capacitor 5.4 pF} 460 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 740 0 0 {name=SX l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 960 770 960 790 {lab=x}
C {lab_pin.sym} 960 790 0 0 {name=l67 sig_type=std_logic lab=x}
N 920 740 900 740 {lab=en}
C {lab_pin.sym} 900 740 0 1 {name=l68 sig_type=std_logic lab=en}
N 960 710 960 690 {lab=vddb}
C {lab_pin.sym} 960 690 0 0 {name=l69 sig_type=std_logic lab=vddb}
N 960 740 980 740 {lab=vddb}
C {lab_pin.sym} 980 740 0 0 {name=l70 sig_type=std_logic lab=vddb}
T {off: output PMOS gate to vddb} 880 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 740 0 0 {name=SY l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 770 1380 790 {lab=y}
C {lab_pin.sym} 1380 790 0 0 {name=l71 sig_type=std_logic lab=y}
N 1340 740 1320 740 {lab=en}
C {lab_pin.sym} 1320 740 0 1 {name=l72 sig_type=std_logic lab=en}
N 1380 710 1380 690 {lab=vddb}
C {lab_pin.sym} 1380 690 0 0 {name=l73 sig_type=std_logic lab=vddb}
N 1380 740 1400 740 {lab=vddb}
C {lab_pin.sym} 1400 740 0 0 {name=l74 sig_type=std_logic lab=vddb}
T {off: mirror gate to vddb} 1300 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 740 0 0 {name=SB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 710 1800 690 {lab=ib}
C {lab_pin.sym} 1800 690 0 0 {name=l75 sig_type=std_logic lab=ib}
N 1760 740 1740 740 {lab=enb}
C {lab_pin.sym} 1740 740 0 1 {name=l76 sig_type=std_logic lab=enb}
N 1800 770 1800 790 {lab=gnd}
C {lab_pin.sym} 1800 790 0 0 {name=l77 sig_type=std_logic lab=gnd}
N 1800 740 1820 740 {lab=gnd}
C {lab_pin.sym} 1820 740 0 0 {name=l78 sig_type=std_logic lab=gnd}
T {off: bias line to gnd, sink off} 1720 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 740 0 0 {name=MBY l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 710 2220 690 {lab=sp}
C {lab_pin.sym} 2220 690 0 0 {name=l79 sig_type=std_logic lab=sp}
N 2180 740 2160 740 {lab=pre}
C {lab_pin.sym} 2160 740 0 1 {name=l80 sig_type=std_logic lab=pre}
N 2220 770 2220 790 {lab=sn}
C {lab_pin.sym} 2220 790 0 0 {name=l81 sig_type=std_logic lab=sn}
N 2220 740 2240 740 {lab=gnd}
C {lab_pin.sym} 2240 740 0 0 {name=l82 sig_type=std_logic lab=gnd}
T {degeneration bypass during pre-bias, about 1k: the input pair integrates the small pre-bias error 50 times faster} 2140 810 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1060 0 0 {name=MKA l=0.26u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1030 120 1010 {lab=vddb}
C {lab_pin.sym} 120 1010 0 0 {name=l83 sig_type=std_logic lab=vddb}
N 80 1060 60 1060 {lab=k1}
C {lab_pin.sym} 60 1060 0 1 {name=l84 sig_type=std_logic lab=k1}
N 120 1090 120 1110 {lab=k1}
C {lab_pin.sym} 120 1110 0 0 {name=l85 sig_type=std_logic lab=k1}
N 120 1060 140 1060 {lab=vddb}
C {lab_pin.sym} 140 1060 0 0 {name=l86 sig_type=std_logic lab=vddb}
T {clamp reference diode, 1/48 of the output PMOS: about 150 uA in M5 when clamped} 40 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1060 0 0 {name=MKB l=0.26u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 1030 540 1010 {lab=k1}
C {lab_pin.sym} 540 1010 0 0 {name=l87 sig_type=std_logic lab=k1}
N 500 1060 480 1060 {lab=vg}
C {lab_pin.sym} 480 1060 0 1 {name=l88 sig_type=std_logic lab=vg}
N 540 1090 540 1110 {lab=vg}
C {lab_pin.sym} 540 1110 0 0 {name=l89 sig_type=std_logic lab=vg}
N 540 1060 560 1060 {lab=vddb}
C {lab_pin.sym} 560 1060 0 0 {name=l90 sig_type=std_logic lab=vddb}
T {level shift, cancels the Vsg of the clamp device} 460 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1060 0 0 {name=MKS l=4u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 1030 960 1010 {lab=vg}
C {lab_pin.sym} 960 1010 0 0 {name=l91 sig_type=std_logic lab=vg}
N 920 1060 900 1060 {lab=ib}
C {lab_pin.sym} 900 1060 0 1 {name=l92 sig_type=std_logic lab=ib}
N 960 1090 960 1110 {lab=ks}
C {lab_pin.sym} 960 1110 0 0 {name=l93 sig_type=std_logic lab=ks}
N 960 1060 980 1060 {lab=gnd}
C {lab_pin.sym} 980 1060 0 0 {name=l94 sig_type=std_logic lab=gnd}
T {clamp reference, 3.5 uA} 880 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1060 0 0 {name=MKE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 1030 1380 1010 {lab=ks}
C {lab_pin.sym} 1380 1010 0 0 {name=l95 sig_type=std_logic lab=ks}
N 1340 1060 1320 1060 {lab=pre}
C {lab_pin.sym} 1320 1060 0 1 {name=l96 sig_type=std_logic lab=pre}
N 1380 1090 1380 1110 {lab=gnd}
C {lab_pin.sym} 1380 1110 0 0 {name=l97 sig_type=std_logic lab=gnd}
N 1380 1060 1400 1060 {lab=gnd}
C {lab_pin.sym} 1400 1060 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {clamp reference on while pre is high} 1300 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1060 0 0 {name=MKU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 1030 1800 1010 {lab=vddb}
C {lab_pin.sym} 1800 1010 0 0 {name=l99 sig_type=std_logic lab=vddb}
N 1760 1060 1740 1060 {lab=pre}
C {lab_pin.sym} 1740 1060 0 1 {name=l100 sig_type=std_logic lab=pre}
N 1800 1090 1800 1110 {lab=vg}
C {lab_pin.sym} 1800 1110 0 0 {name=l101 sig_type=std_logic lab=vg}
N 1800 1060 1820 1060 {lab=vddb}
C {lab_pin.sym} 1820 1060 0 0 {name=l102 sig_type=std_logic lab=vddb}
T {clamp off once pre falls} 1720 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1060 0 0 {name=MKU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 1030 2220 1010 {lab=vddb}
C {lab_pin.sym} 2220 1010 0 0 {name=l103 sig_type=std_logic lab=vddb}
N 2180 1060 2160 1060 {lab=en}
C {lab_pin.sym} 2160 1060 0 1 {name=l104 sig_type=std_logic lab=en}
N 2220 1090 2220 1110 {lab=vg}
C {lab_pin.sym} 2220 1110 0 0 {name=l105 sig_type=std_logic lab=vg}
N 2220 1060 2240 1060 {lab=vddb}
C {lab_pin.sym} 2240 1060 0 0 {name=l106 sig_type=std_logic lab=vddb}
T {clamp off while the servo is off} 2140 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1060 0 0 {name=MXC l=0.26u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2640 1030 2640 1010 {lab=x}
C {lab_pin.sym} 2640 1010 0 0 {name=l107 sig_type=std_logic lab=x}
N 2600 1060 2580 1060 {lab=vg}
C {lab_pin.sym} 2580 1060 0 1 {name=l108 sig_type=std_logic lab=vg}
N 2640 1090 2640 1110 {lab=xc}
C {lab_pin.sym} 2640 1110 0 0 {name=l109 sig_type=std_logic lab=xc}
N 2640 1060 2660 1060 {lab=vddb}
C {lab_pin.sym} 2660 1060 0 0 {name=l110 sig_type=std_logic lab=vddb}
T {x clamp, the output PMOS's length: holds x no higher than its operating point while pre is high} 2560 1130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 1060 0 0 {name=MXS l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 1030 3060 1010 {lab=xc}
C {lab_pin.sym} 3060 1010 0 0 {name=l111 sig_type=std_logic lab=xc}
N 3020 1060 3000 1060 {lab=ib}
C {lab_pin.sym} 3000 1060 0 1 {name=l112 sig_type=std_logic lab=ib}
N 3060 1090 3060 1110 {lab=gnd}
C {lab_pin.sym} 3060 1110 0 0 {name=l113 sig_type=std_logic lab=gnd}
N 3060 1060 3080 1060 {lab=gnd}
C {lab_pin.sym} 3080 1060 0 0 {name=l114 sig_type=std_logic lab=gnd}
T {clamp sink, 30 uA: more than the 20 uA that the mirror can push into x} 2980 1130 0 0 0.18 0.18 {}
T {sink gate discharged with en low, so the sink leaves with the reference and not with RSINK's microsecond} 3400 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 740 0 0 {name=SS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3480 710 3480 690 {lab=sink}
C {lab_pin.sym} 3480 690 0 0 {name=l117 sig_type=std_logic lab=sink}
N 3440 740 3420 740 {lab=enb}
C {lab_pin.sym} 3420 740 0 1 {name=l118 sig_type=std_logic lab=enb}
N 3480 770 3480 790 {lab=gnd}
C {lab_pin.sym} 3480 790 0 0 {name=l119 sig_type=std_logic lab=gnd}
N 3480 740 3500 740 {lab=gnd}
C {lab_pin.sym} 3500 740 0 0 {name=l120 sig_type=std_logic lab=gnd}
