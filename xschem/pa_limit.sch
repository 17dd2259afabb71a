v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_limit stage-3 current limiter} 0 -260 0 0 0.5 0.5 {}
T {The divided main-tail drop is compared with the replica-tail drop, so the comparator trips} 400 -200 0 0 0.2 0.2 {}
T {when stage 3 averages 13/9 of the current that the replica sets (69 mA at 48 mA idle).} 400 -180 0 0 0.2 0.2 {}
T {Above that, MO feeds the drive detector's mirror node and takes back the boost of both stages.} 400 -160 0 0 0.2 0.2 {}
T {At idle the divided drop sits 12 mV below the replica's, so cmp stays at vddb and MO is off.} 400 -140 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -160 0 0 {name=p1 lab=tail}
C {devices/ipin.sym} 0 -130 0 0 {name=p2 lab=rtail}
C {devices/iopin.sym} 0 -100 0 0 {name=p3 lab=det}
C {devices/opin.sym} 0 -70 0 0 {name=p4 lab=cmp}
C {devices/ipin.sym} 0 -40 0 0 {name=p5 lab=drv}
C {devices/ipin.sym} 0 -10 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} 0 20 0 0 {name=p7 lab=vddb}
C {devices/iopin.sym} 0 50 0 0 {name=p8 lab=gnd}
T {bias from the stage-3 servo reference line, 10 uA, off with en} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l1 sig_type=std_logic lab=pbl}
C {devices/lab_pin.sym} 420 430 0 0 {name=l2 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 380 400 0 1 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 400 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {the servo's bias diode, 10 uA} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 560 0 0 {name=MPB l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l5 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 420 590 0 0 {name=l6 sig_type=std_logic lab=pbl}
C {devices/lab_pin.sym} 380 560 0 1 {name=l7 sig_type=std_logic lab=pbl}
C {devices/lab_pin.sym} 420 560 0 0 {name=l8 sig_type=std_logic lab=vddb}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=MPT l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l9 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 420 750 0 0 {name=l10 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 380 720 0 1 {name=l11 sig_type=std_logic lab=pbl}
C {devices/lab_pin.sym} 420 720 0 0 {name=l12 sig_type=std_logic lab=vddb}
T {input-pair tail, 10 uA} 340 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MPL l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 0 {name=l13 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 420 910 0 0 {name=l14 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 380 880 0 1 {name=l15 sig_type=std_logic lab=pbl}
C {devices/lab_pin.sym} 420 880 0 0 {name=l16 sig_type=std_logic lab=vddb}
T {second-stage load, 10 uA, holds cmp at vddb below the limit} 340 920 0 0 0.2 0.2 {}
T {tail divider, 9 units over 4 of one size, so the ratio 4/13 holds at every corner} 740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RA[8:0] w=2e-6 l=76e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 430 0 0 {name=l18 sig_type=std_logic lab=tdiv}
T {RA: 9 parallel 10k units, 1.1k} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 560 0 0 {name=RB[3:0] w=2e-6 l=76e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 530 0 0 {name=l19 sig_type=std_logic lab=tdiv}
C {devices/lab_pin.sym} 800 590 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {RB: 4 parallel units, 2.5k; 4 uA from the tail} 740 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 720 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 0 {name=l21 sig_type=std_logic lab=tdiv}
C {devices/lab_pin.sym} 800 750 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {1 pF with the 0.77k divider: tail RF common mode out, pole near 150 MHz} 740 760 0 0 0.2 0.2 {}
T {PMOS pair for the 30 to 70 mV inputs; 200 mV of drain room at ss, -40 C, vddb 1.14 V} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPA l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l23 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l24 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l25 sig_type=std_logic lab=tdiv}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l26 sig_type=std_logic lab=vddb}
T {160 um2 a side, weak inversion: 0.17 mV sigma} 1140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 560 0 0 {name=MPR l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l27 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1220 590 0 0 {name=l28 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1180 560 0 1 {name=l29 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l30 sig_type=std_logic lab=vddb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MNM1 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l31 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1180 720 0 1 {name=l33 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {mirror load, long: low gm against the pair for a small offset} 1140 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MNM2 l=8u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l35 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1180 880 0 1 {name=l37 sig_type=std_logic lab=md}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MN2 l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l39 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l40 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1180 1040 0 1 {name=l41 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {second stage, twice the mirror: 10 uA when lo equals md, no systematic offset} 1140 1080 0 0 0.2 0.2 {}
T {Miller compensation across the second stage} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l43 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l44 sig_type=std_logic lab=lo}
T {0.6 pF: crossover 1.5 MHz at fast_cold, under the 5.4 ns centre-tap lag} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 560 0 0 {name=RZ w=1e-6 l=160e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l45 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1600 590 0 0 {name=l46 sig_type=std_logic lab=cz}
T {42k: zero near 6 MHz, phase lead where the boost loop lifts the gain} 1540 600 0 0 0.2 0.2 {}
T {output into the detector mirror node; the loop bench opens the limiter between cmp and drv} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MO l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l47 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l48 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1980 400 0 1 {name=l49 sig_type=std_logic lab=drv}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l50 sig_type=std_logic lab=vddb}
T {sources several mA with drv low, more than the detector can pull at any drive} 1940 440 0 0 0.2 0.2 {}
