v {xschem version=3.4.7 file_version=1.2
* LUMNET D-band three-stage cascode LNA (IHP SG13G2, 2.0 V), sized by `python -m lumnet centre lna`
* (circuits/lna/README.md). Input network MN1: Cin (cmim, both plate stacks), Tsh to vb1 (stage 1's base bias), Tser; three
* cascodes (CAS1..3), each biased from above by its bias cell (BIAS1..3); sixth-order networks MN3, MN4
* (interstage, L2 to the next stage's vb) and MN5 (output, L2 to vbo, decoupled by Cvbo); Cvcc on the supply.
* Pins: in, out, vcc, gnd.
}
G {}
K {}
V {}
S {}
E {}
T {LNA: in -> MN1 (Cin, Tsh to vb1, Tser) -> CAS1 (with MN2) -> MN3 -> CAS2 -> MN4 -> CAS3 -> MN5 -> out; supply and bias above, ground below} 0 -460 0 0 0.3 0.3 {}
N 0 0 30 0 {}
N 210 0 250 0 {}
N 250 0 280 0 {}
N 250 0 250 -40 {}
N 340 0 400 0 {}
N 520 0 560 0 {}
N 610 -60 610 -360 {}
N 720 0 760 0 {}
N 880 0 920 0 {}
N 970 -60 970 -360 {}
N 670 -100 670 -60 {}
N 1080 0 1120 0 {}
N 1240 0 1280 0 {}
N 1330 -60 1330 -360 {}
N 1030 -100 1030 -60 {}
N 1440 0 1560 0 {}
N 1390 -60 1390 -200 {}
N 1390 -200 1480 -200 {}
N 0 160 40 160 {}
C {iopin.sym} 0 0 2 0 {name=p1 lab=in}
C {iopin.sym} 1560 0 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -360 2 0 {name=p3 lab=vcc}
C {iopin.sym} 0 160 2 0 {name=p4 lab=gnd}
C {viastack/via.sym} 60 0 3 0 {name=VCinc0 model=via_tm1_tm2 vias="topvia2=121" w_um=20.90 l_um=20.90 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 0 3 0 {name=Cin model=cap_cmim w=12.7e-6 l=12.7e-6 m=1 spiceprefix=X}
C {viastack/via.sym} 180 0 1 0 {name=VCinc1 model=via_m5_tm2 vias="topvia1=24 topvia2=11" w_um=21.24 l_um=0.83 spiceprefix=X}
C {lab_wire.sym} 230 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {tline/cpw.sym} 250 -70 3 0 {name=Tsh w=6 l=112u spiceprefix=X}
C {lna/ground.sym} 280 -70 0 0 {name=l2 lab=gnd}
C {tline/cpw.sym} 310 0 0 0 {name=Tser w=6 l=4u spiceprefix=X}
C {lna/ground.sym} 310 30 0 0 {name=l3 lab=gnd}
C {viastack/via.sym} 60 -330 0 0 {name=VCvccc0 model=via_tm1_tm2 vias="topvia2=81" w_um=16.90 l_um=16.90 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 -270 0 0 {name=Cvcc model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lna/ground.sym} 60 -240 0 0 {name=l4 lab=gnd}
C {lna/cascode.sym} 460 0 0 0 {name=CAS1 spiceprefix=X schematic=lna/cascode_mn2.sch}
C {lna/net6.sym} 640 0 0 0 {name=MN3 spiceprefix=X}
C {lab_wire.sym} 370 0 0 0 {name=l5 sig_type=std_logic lab=b1}
C {lab_wire.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=c1}
C {lna/ground.sym} 460 80 0 0 {name=l7 lab=gnd}
C {lna/ground.sym} 640 60 0 0 {name=l8 lab=gnd}
C {lna/cascode.sym} 820 0 0 0 {name=CAS2 spiceprefix=X}
C {lna/net6.sym} 1000 0 0 0 {name=MN4 spiceprefix=X schematic=lna/net6_mn4.sch}
C {lab_wire.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=b2}
C {lab_wire.sym} 900 0 0 0 {name=l13 sig_type=std_logic lab=c2}
C {lna/ground.sym} 820 80 0 0 {name=l14 lab=gnd}
C {lna/ground.sym} 1000 60 0 0 {name=l15 lab=gnd}
C {lna/cascode.sym} 1180 0 0 0 {name=CAS3 spiceprefix=X}
C {lna/net6.sym} 1360 0 0 0 {name=MN5 spiceprefix=X schematic=lna/net6_mn5.sch}
C {lab_wire.sym} 1100 0 0 0 {name=l19 sig_type=std_logic lab=b3}
C {lab_wire.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=c3}
C {lna/ground.sym} 1180 80 0 0 {name=l21 lab=gnd}
C {lna/ground.sym} 1360 60 0 0 {name=l22 lab=gnd}
C {lab_wire.sym} 1440 -200 0 0 {name=l26 sig_type=std_logic lab=vbo}
C {viastack/via.sym} 1480 -170 0 0 {name=VCvboc0 model=via_tm1_tm2 vias="topvia2=25" w_um=8.90 l_um=8.90 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1480 -110 0 0 {name=Cvbo model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lna/ground.sym} 1480 -80 0 0 {name=l27 lab=gnd}
C {lna/ground.sym} 40 160 0 0 {name=l28 lab=gnd}
N 0 -360 60 -360 {}
N 60 -360 260 -360 {}
N 260 -360 610 -360 {}
N 610 -360 620 -360 {}
N 620 -360 970 -360 {}
N 970 -360 980 -360 {}
N 980 -360 1330 -360 {}
C {bias/bias.sym} 340 -240 0 0 {name=BIAS1 spiceprefix=X}
N 260 -360 260 -280 {}
N 420 -280 460 -280 {}
N 460 -280 460 -80 {}
N 420 -200 430 -200 {}
N 430 -200 430 -80 {}
N 420 -240 440 -240 {}
N 440 -240 440 -100 {}
N 440 -100 250 -100 {}
C {lna/ground.sym} 340 -160 0 0 {name=lg1 lab=gnd}
C {lab_wire.sym} 460 -280 0 0 {name=lvcas1 sig_type=std_logic lab=vcas1}
C {lab_wire.sym} 440 -160 0 0 {name=lvb1 sig_type=std_logic lab=vb1}
C {lab_wire.sym} 430 -120 0 0 {name=les1 sig_type=std_logic lab=es1}
C {bias/bias.sym} 700 -240 0 0 {name=BIAS2 spiceprefix=X schematic=bias/bias_gain.sch}
N 620 -360 620 -280 {}
N 780 -280 820 -280 {}
N 820 -280 820 -80 {}
N 780 -200 790 -200 {}
N 790 -200 790 -80 {}
N 780 -240 800 -240 {}
N 800 -240 800 -100 {}
N 800 -100 670 -100 {}
C {lna/ground.sym} 700 -160 0 0 {name=lg2 lab=gnd}
C {lab_wire.sym} 820 -280 0 0 {name=lvcas2 sig_type=std_logic lab=vcas2}
C {lab_wire.sym} 800 -160 0 0 {name=lvb2 sig_type=std_logic lab=vb2}
C {lab_wire.sym} 790 -120 0 0 {name=les2 sig_type=std_logic lab=es2}
C {bias/bias.sym} 1060 -240 0 0 {name=BIAS3 spiceprefix=X schematic=bias/bias_gain.sch}
N 980 -360 980 -280 {}
N 1140 -280 1180 -280 {}
N 1180 -280 1180 -80 {}
N 1140 -200 1150 -200 {}
N 1150 -200 1150 -80 {}
N 1140 -240 1160 -240 {}
N 1160 -240 1160 -100 {}
N 1160 -100 1030 -100 {}
C {lna/ground.sym} 1060 -160 0 0 {name=lg3 lab=gnd}
C {lab_wire.sym} 1180 -280 0 0 {name=lvcas3 sig_type=std_logic lab=vcas3}
C {lab_wire.sym} 1160 -160 0 0 {name=lvb3 sig_type=std_logic lab=vb3}
C {lab_wire.sym} 1150 -120 0 0 {name=les3 sig_type=std_logic lab=es3}
