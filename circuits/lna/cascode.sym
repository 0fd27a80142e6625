v {xschem version=3.4.7 file_version=1.2
* LUMNET cascode cell (circuits/lna/cascode.sch): npn13G2 CE (Q1) + CB (Q2), their via stacks, emitter line Te.
* b: Q1's base line (TopMetal2); c: Q2's collector line; vcas: the CB base bias; es: the far end of the emitter
* line Te (Q1's DC emitter return, to the bias cell's Re1 || Ce); gnd.
}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=CAS1
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -30 -80 -30 -60 {}
L 4 -12 10 -12 30 {}
L 4 -12 16 4 6 {}
L 4 -12 24 4 34 {}
L 4 -12 -30 -12 -10 {}
L 4 -12 -24 4 -34 {}
L 4 -12 -16 4 -6 {}
L 4 4 -6 4 6 {}
L 4 -40 0 -28 0 {}
L 4 -28 0 -28 20 {}
L 4 -28 20 -12 20 {}
L 4 4 -34 4 -44 {}
L 4 4 -44 24 -44 {}
L 4 24 -44 24 0 {}
L 4 24 0 40 0 {}
L 4 -12 -20 -24 -20 {}
L 4 -24 -20 -24 -50 {}
L 4 -24 -50 0 -50 {}
L 4 0 -50 0 -60 {}
L 4 4 34 4 48 {}
L 4 4 48 0 48 {}
L 4 0 48 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=b dir=inout sim_pinnumber=1}
B 5 57.5 -2.5 62.5 2.5 {name=c dir=inout sim_pinnumber=2}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcas dir=inout sim_pinnumber=3}
B 5 -32.5 -82.5 -27.5 -77.5 {name=es dir=inout sim_pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout sim_pinnumber=5}
T {@name} 44 -76 0 0 0.2 0.2 {}
T {@symname} 44 44 0 0 0.15 0.15 {}
T {b} -56 -12 0 0 0.12 0.12 {}
T {c} 48 -12 0 0 0.12 0.12 {}
T {vcas} 4 -76 0 0 0.12 0.12 {}
T {gnd} 4 66 0 0 0.12 0.12 {}
T {es} -26 -76 0 0 0.12 0.12 {}
