v {xschem version=3.4.7 file_version=1.2
* LUMNET D-band cascode stage, IHP SG13G2, 2.0 V. npn13G2 CE (Q1) + CB (Q2), bias mirror Qr (Nx=1) with base
* ballast Rb/Rbr (Rbr = Nx*Rb so the mirror output scales with Q1's Nx), CB base from the Rt/Rbo divider.
* Input: Cin, shunt bias line Tsh to the decoupled bias node vb, series line Tser, emitter line Te.
* Output (sixth-order network): LA=Tla, L1=Tl1 to vcc, LS/2-CS-LS/2 = Ts1-Cs-Ts2, L2=Tl2 to vbo, LB=Tlb.
* Every inductor is a cpw line (circuits/tline); caps are cap_cmim, resistors rppd.
* Drawn: signal left to right (Q2 common base drawn across, base up to vcas), bias and supply above, grounds
* below as lna/ground.sym (a local label on this block's gnd pin); each via stack in series between its net and
* the device pin, its device side unlabelled.
}
G {}
K {}
V {}
S {}
E {}
T {bias mirror: Rref, Qr (Nx=1), Rbr / Rb to vb (Cvb)} 0 -600 0 0 0.3 0.3 {}
T {CB divider: Rt / Rbo to vcas (Ccas)} 560 -600 0 0 0.3 0.3 {}
T {supply: vcc, Cvcc at L1's end} 1000 -600 0 0 0.3 0.3 {}
T {vbo: the next stage's base bias (Cvbo)} 1450 -380 0 0 0.3 0.3 {}
T {input: Cin, Tsh to vb, Tser, Q1's base} 0 280 0 0 0.3 0.3 {}
T {cascode: Q1 CE (Te to ground), Q2 CB} 460 280 0 0 0.3 0.3 {}
T {output network: LA=Tla, L1=Tl1 to vcc, LS/2-CS-LS/2 = Ts1-Cs-Ts2, L2=Tl2 to vbo, LB=Tlb} 900 280 0 0 0.3 0.3 {}
N 100 -320 100 -310 {}
N 440 -240 440 -230 {}
N 800 -340 800 -330 {}
N 100 0 120 0 {}
N 180 0 200 0 {}
N 540 0 560 0 {}
N 600 30 600 60 {}
N 730 -30 750 -30 {}
N 700 -70 700 -90 {}
N 1160 -460 1160 -450 {}
N 1250 -30 1270 -30 {}
N 1330 -30 1350 -30 {}
N 1630 -240 1630 -230 {}
N 0 0 40 0 {}
N 260 0 340 0 {}
N 340 0 380 0 {}
N 340 0 340 -30 {}
N 440 0 480 0 {}
N 600 0 660 0 {}
N 600 120 600 150 {}
N 600 -30 670 -30 {}
N 700 -30 700 30 {}
N 810 -30 950 -30 {}
N 1010 -30 1060 -30 {}
N 1060 -30 1100 -30 {}
N 1060 -30 1060 -50 {}
N 1160 -30 1190 -30 {}
N 1410 -30 1440 -30 {}
N 1500 -30 1550 -30 {}
N 1550 -30 1590 -30 {}
N 1550 -30 1550 -50 {}
N 1650 -30 1700 -30 {}
N 0 -520 100 -520 {}
N 100 -520 700 -520 {}
N 700 -520 1060 -520 {}
N 1060 -520 1160 -520 {}
N 1060 -110 1060 -520 {}
N 1550 -110 1550 -300 {}
N 1550 -300 1630 -300 {}
N 1630 -300 1700 -300 {}
N 100 -520 100 -490 {}
N 100 -430 100 -410 {}
N 100 -410 100 -380 {}
N 100 -410 200 -410 {}
N 200 -410 340 -410 {}
N 100 -350 20 -350 {}
N 200 -350 140 -350 {}
N 340 -350 340 -300 {}
N 340 -300 340 -90 {}
N 340 -300 440 -300 {}
N 700 -520 700 -490 {}
N 700 -430 700 -400 {}
N 700 -400 700 -150 {}
N 700 -400 580 -400 {}
N 700 -400 800 -400 {}
N 0 160 40 160 {}
N 370 -60 400 -60 {}
N 570 180 550 180 {}
N 1090 -80 1120 -80 {}
N 1580 -80 1610 -80 {}
C {sg13g2_pr/rppd.sym} 100 -460 0 0 {name=Rref value=840 w=1e-6 l=3.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 120 -350 0 1 {name=Qr model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 200 -380 0 0 {name=Rbr value=9950 w=1e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 340 -380 0 0 {name=Rb value=2008 w=1e-6 l=7.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 440 -200 0 0 {name=Cvb model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 700 -460 0 0 {name=Rt value=4251 w=0.5e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 -370 0 0 {name=Rbo value=30970 w=0.5e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 580 -370 0 0 {name=Ccas model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 150 0 3 0 {name=Cin model=cap_cmim w=24.2e-6 l=24.2e-6 m=1 spiceprefix=X}
C {tline/cpw.sym} 340 -60 3 0 {name=Tsh w=6 l=122u spiceprefix=X}
C {tline/cpw.sym} 410 0 0 0 {name=Tser w=6 l=9u spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 580 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=5}
C {tline/cpw.sym} 600 180 1 0 {name=Te w=10 l=62.5u stub=1u spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 700 -50 1 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {tline/cpw.sym} 980 -30 0 0 {name=Tla w=6 l=86.5u spiceprefix=X}
C {tline/cpw.sym} 1060 -80 3 0 {name=Tl1 w=6 l=72u spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -420 0 0 {name=Cvcc model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {tline/cpw.sym} 1130 -30 0 0 {name=Ts1 w=6 l=13u spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -30 3 0 {name=Cs model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {tline/cpw.sym} 1470 -30 0 0 {name=Ts2 w=6 l=16.5u spiceprefix=X}
C {tline/cpw.sym} 1550 -80 3 0 {name=Tl2 w=6 l=172.5u spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1630 -200 0 0 {name=Cvbo model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {tline/cpw.sym} 1620 -30 0 0 {name=Tlb w=6 l=4.5u spiceprefix=X}
C {iopin.sym} 0 0 2 0 {name=p1 lab=in}
C {iopin.sym} 1700 -30 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -520 2 0 {name=p3 lab=vcc}
C {iopin.sym} 1700 -300 0 0 {name=p4 lab=vbo}
C {iopin.sym} 0 160 2 0 {name=p5 lab=gnd}
C {viastack/via.sym} 600 90 2 1 {name=VQ1E model=via_m2_tm2 vias="via2=57 via3=57 via4=57 topvia1=9 topvia2=4" w_um=7.87 l_um=0.94 spiceprefix=X}
C {viastack/via.sym} 510 0 3 1 {name=VQ1B model=via_m1_tm2 vias="via1=180 via2=180 via3=180 via4=180 topvia1=6 topvia2=3" w_um=5.17 l_um=3.38 spiceprefix=X}
C {viastack/via.sym} 780 -30 1 0 {name=VQ2C model=via_m1_tm2 vias="via1=36 via2=36 via3=36 via4=36 topvia1=6 topvia2=3" w_um=5.17 l_um=0.96 spiceprefix=X}
C {viastack/via.sym} 700 -120 0 0 {name=VQ2B model=via_m1_tm1 vias="via1=48 via2=48 via3=48 via4=48 topvia1=6" w_um=2.37 l_um=3.33 spiceprefix=X}
C {viastack/via.sym} 70 0 3 0 {name=VCinc0 model=via_tm1_tm2 vias="topvia2=144" w_um=22.90 l_um=22.90 spiceprefix=X}
C {viastack/via.sym} 230 0 1 0 {name=VCinc1 model=via_m5_tm2 vias="topvia1=25 topvia2=12" w_um=22.84 l_um=0.83 spiceprefix=X}
C {viastack/via.sym} 440 -270 0 0 {name=VCvbc0 model=via_tm1_tm2 vias="topvia2=25" w_um=8.90 l_um=8.90 spiceprefix=X}
C {viastack/via.sym} 1220 -30 3 0 {name=VCsc0 model=via_tm1_tm2 vias="topvia2=4" w_um=2.90 l_um=2.90 spiceprefix=X}
C {viastack/via.sym} 1380 -30 1 0 {name=VCsc1 model=via_m5_tm2 vias="topvia1=6 topvia2=3" w_um=0.83 l_um=4.96 spiceprefix=X}
C {viastack/via.sym} 1160 -490 0 0 {name=VCvccc0 model=via_tm1_tm2 vias="topvia2=81" w_um=16.90 l_um=16.90 spiceprefix=X}
C {viastack/via.sym} 1630 -270 0 0 {name=VCvboc0 model=via_tm1_tm2 vias="topvia2=25" w_um=8.90 l_um=8.90 spiceprefix=X}
C {viastack/via.sym} 100 -280 2 1 {name=VQrE model=via_m2_tm2 vias="via2=12 via3=12 via4=16 topvia1=1 topvia2=1" w_um=1.11 l_um=1.03 spiceprefix=X}
C {viastack/via.sym} 800 -300 2 1 {name=VRboM model=via_m1_tm2 vias="via1=1 via2=16 via3=16 via4=16 topvia1=4 topvia2=1" w_um=1.26 l_um=1.26 spiceprefix=X}
C {lab_wire.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_wire.sym} 300 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_wire.sym} 460 0 0 0 {name=l3 sig_type=std_logic lab=b1}
C {lab_wire.sym} 635 -30 0 0 {name=l4 sig_type=std_logic lab=m}
C {lab_wire.sym} 600 135 0 0 {name=l5 sig_type=std_logic lab=e1}
C {lab_wire.sym} 880 -30 0 0 {name=l6 sig_type=std_logic lab=c2}
C {lab_wire.sym} 1035 -30 0 0 {name=l7 sig_type=std_logic lab=n1}
C {lab_wire.sym} 1175 -30 0 0 {name=l8 sig_type=std_logic lab=sa}
C {lab_wire.sym} 1425 -30 0 0 {name=l9 sig_type=std_logic lab=sb}
C {lab_wire.sym} 1525 -30 0 0 {name=l10 sig_type=std_logic lab=n2}
C {lab_wire.sym} 1675 -30 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_wire.sym} 50 -520 0 0 {name=l12 sig_type=std_logic lab=vcc}
C {lab_wire.sym} 1590 -300 0 0 {name=l13 sig_type=std_logic lab=vbo}
C {lab_wire.sym} 270 -410 0 0 {name=l14 sig_type=std_logic lab=r}
C {lab_wire.sym} 170 -350 0 0 {name=l15 sig_type=std_logic lab=rbr}
C {lab_wire.sym} 340 -200 0 0 {name=l16 sig_type=std_logic lab=vb}
C {lab_wire.sym} 700 -250 0 0 {name=l17 sig_type=std_logic lab=vcas}
C {lna/ground.sym} 400 -60 0 0 {name=l18 lab=gnd}
C {lna/ground.sym} 410 30 0 0 {name=l19 lab=gnd}
C {lna/ground.sym} 660 0 0 0 {name=l20 lab=gnd}
C {lna/ground.sym} 700 30 0 0 {name=l21 lab=gnd}
C {lna/ground.sym} 600 210 0 0 {name=l22 lab=gnd}
C {lna/ground.sym} 550 180 0 0 {name=l23 lab=gnd}
C {lna/ground.sym} 980 0 0 0 {name=l24 lab=gnd}
C {lna/ground.sym} 1120 -80 0 0 {name=l25 lab=gnd}
C {lna/ground.sym} 1130 0 0 0 {name=l26 lab=gnd}
C {lna/ground.sym} 1470 0 0 0 {name=l27 lab=gnd}
C {lna/ground.sym} 1610 -80 0 0 {name=l28 lab=gnd}
C {lna/ground.sym} 1620 0 0 0 {name=l29 lab=gnd}
C {lna/ground.sym} 1160 -390 0 0 {name=l30 lab=gnd}
C {lna/ground.sym} 1630 -170 0 0 {name=l31 lab=gnd}
C {lna/ground.sym} 20 -350 0 0 {name=l32 lab=gnd}
C {lna/ground.sym} 100 -250 0 0 {name=l33 lab=gnd}
C {lna/ground.sym} 440 -170 0 0 {name=l34 lab=gnd}
C {lna/ground.sym} 580 -340 0 0 {name=l35 lab=gnd}
C {lna/ground.sym} 800 -270 0 0 {name=l36 lab=gnd}
C {lna/ground.sym} 40 160 0 0 {name=l37 lab=gnd}
