v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Stage 3 power pair} 0 -900 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -800 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} 0 -760 0 0 {name=p_inn lab=inn}
C {devices/iopin.sym} 0 -720 0 0 {name=p_outp lab=outp}
C {devices/iopin.sym} 0 -680 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} 0 -640 0 0 {name=p_vbase lab=vbase}
C {devices/iopin.sym} 0 -600 0 0 {name=p_rep lab=rep}
C {devices/iopin.sym} 0 -560 0 0 {name=p_vcc lab=vcc}
C {devices/iopin.sym} 0 -520 0 0 {name=p_gnd lab=gnd}
C {devices/iopin.sym} 0 -480 0 0 {name=p_tail lab=tail}
C {devices/iopin.sym} 0 -440 0 0 {name=p_rtail lab=rtail}
C {sg13g2_pr/rsil.sym} 0 -600 0 0 {name=RBSP
w=10e-6
l=10.153e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l18 sig_type=std_logic lab=basep}
C {sg13g2_pr/rsil.sym} 100 -600 0 0 {name=RBSN
w=10e-6
l=10.153e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l20 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l21 sig_type=std_logic lab=basen}
T {RBSP, RBSN: 8 ohm in series with each base, common-mode loss up to 60 GHz} -100 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -600 0 0 {name=QP[47:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 -600 0 1 {name=l25 sig_type=std_logic lab=basep}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -600 0 0 {name=QN[47:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 -600 0 1 {name=l30 sig_type=std_logic lab=basen}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {QP, QN: 48 units a side, 24 mA a side at 500 uA a unit} 240 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 -600 0 0 {name=RTAIL
w=72e-6
l=6.95e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 700 -630 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 -570 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {RTAIL: 0.8 ohm, 38 mV at 48 mA, degenerates DC and common mode only; 72 um wide for 0.3 mA a head contact at 60 mA} 730 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -350 0 0 {name=QR[15:0]
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l39 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l40 sig_type=std_logic lab=rbase}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l41 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {QR: 16 replica units at 500 uA, the main density} 240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -350 0 0 {name=RREP
w=1e-6
l=218.593e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 -380 0 0 {name=l45 sig_type=std_logic lab=vbase}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l46 sig_type=std_logic lab=rbase}
T {RREP: 1524 ohm = (250 ohm R_ct + RBSP/2) x 96/16, same base drop as the main arrays} -100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 -350 0 0 {name=RRT
w=12e-6
l=6.95e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l49 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {RRT: 4.8 ohm = RTAIL x 96/16, same emitter drop; same length, a sixth of the width} 530 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 -350 0 0 {name=RDEC
w=1e-6
l=114.130e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 700 -380 0 0 {name=l53 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l54 sig_type=std_logic lab=rdec}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=CDEC
model=cap_cmim
w=115.417e-6
l=115.417e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l56 sig_type=std_logic lab=rdec}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l57 sig_type=std_logic lab=vcc}
T {RDEC, CDEC: 800 ohm and 20 pF to vcc hold the rep node near 800 ohm above 10 MHz} 730 -330 0 0 0.2 0.2 {}
T {for the servo crossover, and carry no DC, so servo offset moves only the replica Vce} 730 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CNP
model=cap_cmim
w=6.856e-6
l=6.856e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l61 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l62 sig_type=std_logic lab=basen}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=CNN
model=cap_cmim
w=6.856e-6
l=6.856e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l64 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l65 sig_type=std_logic lab=basep}
T {CNP, CNN: 71.6 fF = 0.80 x typical Cbc of a side, 89.5 fF} 240 -180 0 0 0.2 0.2 {}
T {(ngspice, typical: 1.865 fF a unit at 500 uA and Vce 0.86 V)} 240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 100 0 0 {name=RBP
w=2e-6
l=9.045e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l69 sig_type=std_logic lab=basep}
C {devices/lab_pin.sym} 300 130 0 0 {name=l70 sig_type=std_logic lab=bmid}
C {sg13g2_pr/rsil.sym} 500 100 0 0 {name=RBN
w=2e-6
l=9.045e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 70 0 0 {name=l72 sig_type=std_logic lab=basen}
C {devices/lab_pin.sym} 500 130 0 0 {name=l73 sig_type=std_logic lab=bmid}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=CBM
model=cap_cmim
w=115.417e-6
l=115.417e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l75 sig_type=std_logic lab=bmid}
C {devices/lab_pin.sym} 700 130 0 0 {name=l76 sig_type=std_logic lab=gnd}
T {RBP, RBN: 72 ohm across the bases, input Q lowering, light load on stage 2} 240 20 0 0 0.2 0.2 {}
T {CBM: 20 pF, keeps the common-mode loss down to 1 GHz} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 300 0 0 {name=RSP
w=2e-6
l=113.565e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l80 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 330 0 0 {name=l81 sig_type=std_logic lab=cmid}
C {sg13g2_pr/rsil.sym} 500 300 0 0 {name=RSN
w=2e-6
l=113.565e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l83 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 330 0 0 {name=l84 sig_type=std_logic lab=cmid}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CCM
model=cap_cmim
w=57.682e-6
l=57.682e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l86 sig_type=std_logic lab=cmid}
C {devices/lab_pin.sym} 700 330 0 0 {name=l87 sig_type=std_logic lab=vcc}
T {RSP, RSN: 800 ohm snubber across the collectors, carries no DC} 240 220 0 0 0.2 0.2 {}
T {CCM: 5 pF to vcc, common-mode loss down to 1 GHz} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CFP
model=cap_cmim
w=36.462e-6
l=36.462e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l201 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 530 0 0 {name=l202 sig_type=std_logic lab=fbp}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CFN
model=cap_cmim
w=36.462e-6
l=36.462e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l203 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 530 0 0 {name=l204 sig_type=std_logic lab=fbn}
C {sg13g2_pr/rsil.sym} 300 700 0 0 {name=RFPP
w=2e-6
l=113.565e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 300 670 0 0 {name=l205 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 300 730 0 0 {name=l206 sig_type=std_logic lab=basep}
C {sg13g2_pr/rsil.sym} 500 700 0 0 {name=RFPN
w=2e-6
l=113.565e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 670 0 0 {name=l207 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 500 730 0 0 {name=l208 sig_type=std_logic lab=basen}
C {sg13g2_pr/rsil.sym} 700 700 0 0 {name=RFNP
w=2e-6
l=113.565e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l209 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 700 730 0 0 {name=l210 sig_type=std_logic lab=basep}
C {sg13g2_pr/rsil.sym} 900 700 0 0 {name=RFNN
w=2e-6
l=113.565e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 900 670 0 0 {name=l211 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 900 730 0 0 {name=l212 sig_type=std_logic lab=basen}
T {CFP, CFN, RFPP to RFNN: 400 ohm from each collector to both bases, DC-blocked by 2 pF} 240 400 0 0 0.2 0.2 {}
T {The differential feedback cancels and leaves a 200 ohm shunt a side, the common-mode feedback adds} 240 420 0 0 0.2 0.2 {}
T {and damps common mode, so the base shunts can stay light (mu 1.05 at fast_xcap)} 240 440 0 0 0.2 0.2 {}
