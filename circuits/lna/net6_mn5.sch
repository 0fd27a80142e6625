v {xschem version=3.4.7 file_version=1.2
* LUMNET sixth-order network MN5 (Fig. 2 of the reference paper) between stage 3's collector (c) and
* the output (b): LA = Tla, L1 = Tl1 to vcc, LS/2 - CS - LS/2 = Ts1 - Cs - Ts2 (Cs with its two
* plate stacks), L2 = Tl2 to vbn (vbo, decoupled in lna.sch), LB = Tlb. Every inductor our coplanar line (w 6).
* One schematic per network: the three share net6.sym and this drawing, the sizes differ (circuits/lna/README.md).
}
G {}
K {}
V {}
S {}
E {}
T {MN5: sixth-order network (Fig. 2); signal c -> b, supply and bias above, ground below} 0 -200 0 0 0.3 0.3 {}
N 0 0 60 0 {}
N 120 0 180 0 {}
N 180 0 240 0 {}
N 180 0 180 -30 {}
N 180 -90 180 -130 {}
N 300 0 350 0 {}
N 530 0 580 0 {}
N 640 0 700 0 {}
N 700 0 760 0 {}
N 700 0 700 -30 {}
N 700 -90 700 -130 {}
N 820 0 880 0 {}
N 0 100 40 100 {}
C {iopin.sym} 0 0 2 0 {name=p1 lab=c}
C {iopin.sym} 0 100 2 0 {name=p2 lab=gnd}
C {tline/cpw.sym} 90 0 0 0 {name=Tla w=6 l=83u spiceprefix=X}
C {lna/ground.sym} 90 30 0 0 {name=l1 lab=gnd}
C {lab_wire.sym} 150 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {tline/cpw.sym} 180 -60 3 0 {name=Tl1 w=6 l=51u spiceprefix=X}
C {lna/ground.sym} 210 -60 0 0 {name=l3 lab=gnd}
C {iopin.sym} 180 -130 0 0 {name=p3 lab=vcc}
C {tline/cpw.sym} 270 0 0 0 {name=Ts1 w=6 l=17u spiceprefix=X}
C {lna/ground.sym} 270 30 0 0 {name=l4 lab=gnd}
C {viastack/via.sym} 380 0 3 0 {name=VCsc0 model=via_tm1_tm2 vias="topvia2=4" w_um=2.90 l_um=2.90 spiceprefix=X}
C {lab_wire.sym} 330 0 0 0 {name=l5 sig_type=std_logic lab=sa}
C {sg13g2_pr/cap_cmim.sym} 440 0 3 0 {name=Cs model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {viastack/via.sym} 500 0 1 0 {name=VCsc1 model=via_m5_tm2 vias="topvia1=6 topvia2=3" w_um=0.83 l_um=4.96 spiceprefix=X}
C {tline/cpw.sym} 610 0 0 0 {name=Ts2 w=6 l=19u spiceprefix=X}
C {lna/ground.sym} 610 30 0 0 {name=l6 lab=gnd}
C {lab_wire.sym} 555 0 0 0 {name=l7 sig_type=std_logic lab=sb}
C {lab_wire.sym} 670 0 0 0 {name=l8 sig_type=std_logic lab=n2}
C {tline/cpw.sym} 700 -60 3 0 {name=Tl2 w=6 l=199u spiceprefix=X}
C {lna/ground.sym} 730 -60 0 0 {name=l9 lab=gnd}
C {iopin.sym} 700 -130 0 0 {name=p4 lab=vbn}
C {tline/cpw.sym} 790 0 0 0 {name=Tlb w=6 l=88u spiceprefix=X}
C {lna/ground.sym} 790 30 0 0 {name=l10 lab=gnd}
C {iopin.sym} 880 0 0 0 {name=p5 lab=b}
C {lna/ground.sym} 40 100 0 0 {name=l11 lab=gnd}
