v {xschem version=3.4.7 file_version=1.2
* LUMNET cascode cell of the D-band LNA's gain stages 2 and 3 (stage 1: cascode_mn2.sch).
* Q1 npn13G2 Nx=4 common emitter (7.65 mA: bias_gain), Q2 Nx=4 common base; Te: emitter line (w 10, stub=1u) from Q1's emitter stack to
* es, the stage's DC emitter return (Re1 bypassed by Ce in the bias cell);
* via stacks (circuits/viastack): TopMetal2 down to Q1 E and B, Q2 C and B (Q2 B from the Ccas plate, TopMetal1);
* VQ1E as the stage's layout draws it at Q1 Nx=4 (circuits/stage/drawn/Q1_nx4.toml's layout).
* Pins: b (Q1 base line), c (Q2 collector line), vcas (CB base bias), es (Te's far end), gnd. Sizes: circuits/lna/README.md.
}
G {}
K {}
V {}
S {}
E {}
T {cascode: Q1 CE, Q2 CB; signal b -> c, bias above, ground below} 0 -160 0 0 0.3 0.3 {}
N 220 210 220 130 {}
N 220 100 280 100 {}
N 220 240 280 240 {}
N 220 10 220 -20 {}
N 220 -20 360 -20 {}
N 150 90 150 100 {}
N 150 100 180 100 {}
N 150 30 150 -60 {}
N 150 270 150 240 {}
N 150 240 180 240 {}
N 150 330 150 360 {}
N 150 360 0 360 {}
N 220 330 220 360 {}
N 190 390 170 390 {}
N 0 480 40 480 {}
C {iopin.sym} 0 360 2 0 {name=p1 lab=b}
C {iopin.sym} 0 480 2 0 {name=p2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 200 240 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_wire.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=m}
C {lna/ground.sym} 280 100 0 0 {name=l2 lab=gnd}
C {lna/ground.sym} 280 240 0 0 {name=l3 lab=gnd}
C {viastack/via.sym} 220 40 0 0 {name=VQ2C model=via_m1_tm2 vias="via1=36 via2=36 via3=36 via4=36 topvia1=6 topvia2=3" w_um=5.17 l_um=0.96 spiceprefix=X}
C {iopin.sym} 360 -20 0 0 {name=p3 lab=c}
C {viastack/via.sym} 150 60 0 1 {name=VQ2B model=via_m1_tm1 vias="via1=48 via2=48 via3=48 via4=48 topvia1=6" w_um=2.37 l_um=3.33 spiceprefix=X}
C {iopin.sym} 150 -60 0 0 {name=p4 lab=vcas}
C {viastack/via.sym} 150 300 2 0 {name=VQ1B model=via_m1_tm2 vias="via1=180 via2=180 via3=180 via4=180 topvia1=6 topvia2=3" w_um=5.17 l_um=3.38 spiceprefix=X}
C {viastack/via.sym} 220 300 2 1 {name=VQ1E model=via_m2_tm2 vias="via2=45 via3=45 via4=45 topvia1=7 topvia2=3" w_um=5.95 l_um=0.94 spiceprefix=X}
C {tline/cpw.sym} 220 390 1 0 {name=Te w=10 l=27u stub=1u spiceprefix=X}
C {lab_wire.sym} 220 345 0 0 {name=l4 sig_type=std_logic lab=e}
N 220 420 400 420 {}
N 400 420 400 -80 {}
C {iopin.sym} 400 -80 0 0 {name=p5 lab=es}
C {lna/ground.sym} 170 390 0 0 {name=l6 lab=gnd}
C {lna/ground.sym} 40 480 0 0 {name=l7 lab=gnd}
