v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist pa_tf l1=@l1 l2=@l2 k=@k"
template="name=X1
spiceprefix=X
l1=300p
l2=300p
k=0.7"
}
V {}
S {}
E {}
L 4 -40 -40 -20 -40 {}
L 4 -40 0 -20 0 {}
L 4 -40 40 -20 40 {}
L 4 20 -40 40 -40 {}
L 4 20 0 40 0 {}
L 4 20 40 40 40 {}
L 4 -20 -40 -20 40 {}
L 4 20 -40 20 40 {}
L 4 -5 -40 -5 40 {}
L 4 5 -40 5 40 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=p1 dir=inout sim_pinnumber=1}
B 5 -42.5 -2.5 -37.5 2.5 {name=pc dir=inout sim_pinnumber=2}
B 5 -42.5 37.5 -37.5 42.5 {name=p2 dir=inout sim_pinnumber=3}
B 5 37.5 -42.5 42.5 -37.5 {name=s1 dir=inout sim_pinnumber=4}
B 5 37.5 -2.5 42.5 2.5 {name=sc dir=inout sim_pinnumber=5}
B 5 37.5 37.5 42.5 42.5 {name=s2 dir=inout sim_pinnumber=6}
T {p1} -36 -54 0 0 0.15 0.15 {}
T {pc} -36 -14 0 0 0.15 0.15 {}
T {p2} -36 26 0 0 0.15 0.15 {}
T {s1} 24 -54 0 0 0.15 0.15 {}
T {sc} 24 -14 0 0 0.15 0.15 {}
T {s2} 24 26 0 0 0.15 0.15 {}
T {@name} -20 -64 0 0 0.2 0.2 {}
T {k=@k} -20 46 0 0 0.15 0.15 {}
