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
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 420 0 0 {name=M6 l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 390 3060 370 {lab=out}
C {lab_pin.sym} 3060 370 0 0 {name=l59 sig_type=std_logic lab=out}
N 3020 420 3000 420 {lab=ib}
C {lab_pin.sym} 3000 420 0 1 {name=l60 sig_type=std_logic lab=ib}
N 3060 450 3060 470 {lab=gnd}
C {lab_pin.sym} 3060 470 0 0 {name=l61 sig_type=std_logic lab=gnd}
N 3060 420 3080 420 {lab=gnd}
C {lab_pin.sym} 3080 420 0 0 {name=l62 sig_type=std_logic lab=gnd}
T {output sink, 100 uA: sets gm of M5 for the output pole} 2980 490 0 0 0.18 0.18 {}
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
