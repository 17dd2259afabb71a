* pyrstag stage-cell bias fixture

* The bench servo holds the replica at its nominal current with rep at vcc,
* and its 1 F filter opens the loop at RF. The chokes and 1 F blocks are
* ideal bench parts, so the measured two-port is the stage cell with its own
* shunts and snubbers.
.subckt stage_fixture inp inn outp outn vbase rep vcc inom=8m rct=250 a1p=0 a1n=0 a2p=0 a2n=0
vrep vcc rep dc 0
bservo err 0 v = 0.85 + 0.3*tanh(3e5*({inom} - i(vrep)))
rservo err flt 1k
cservo flt 0 1
eservo vbase 0 flt 0 1
xrct vbase ct 0 rsil w=1e-6 l={(rct - 9)*1.01e-6/7} b=0 m=1
lbp ct inp 1m
lbn ct inn 1m
lcp vcc outp 1m
lcn vcc outn 1m
cb1p inp s1p 1
cb1n inn s1n 1
cb2p outp s2p 1
cb2n outn s2n 1
v1p s1p 0 dc 0 ac {a1p}
v1n s1n 0 dc 0 ac {a1n}
v2p s2p 0 dc 0 ac {a2p}
v2n s2n 0 dc 0 ac {a2n}
.ends stage_fixture
