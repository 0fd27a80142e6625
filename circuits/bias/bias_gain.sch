v {xschem version=3.4.7 file_version=1.2
* LUMNET bias cell of the LNA's gain stages 2 and 3 (circuits/bias/README.md): bias.sch as drawn, sized for
* 7.65 mA into a Q1 of Nx=4 (bias.sch: 5.65 mA into Nx=5): Rref, Rer and Re1 for the current and a larger
* degeneration drop (D1 288 mV: Q1's larger V' at Nx=4), Rt raising vcas so that Q1 keeps Vce 0.80 V.
* Pins: vcc, vb (Q1's base feed), vcas (the CB base), es (the far end of Q1's emitter line Te), gnd.
* Kit devices only (npn13G2, rppd, cap_cmim) and our via stacks.
}
G {}
K {}
V {}
S {}
E {}
N -100 -400 0 -400 {lab=vcc}
N 0 -400 580 -400 {lab=vcc}
N -100 120 0 120 {lab=gnd}
N 0 120 160 120 {lab=gnd}
N 160 120 220 120 {lab=gnd}
N 220 120 420 120 {lab=gnd}
N 420 120 580 120 {lab=gnd}
N 580 120 660 120 {lab=gnd}
N 660 120 960 120 {lab=gnd}
N 960 120 1060 120 {lab=gnd}
C {iopin.sym} -100 -400 2 0 {name=p1 lab=vcc}
C {iopin.sym} -100 120 2 0 {name=p5 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -330 0 0 {name=Rref value=1354 w=2e-6 l=10.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 -400 0 -360 {lab=vcc}
N 0 -300 0 -260 {lab=r}
N 0 -260 60 -260 {lab=r}
N 60 -260 160 -260 {lab=r}
N 160 -260 320 -260 {lab=r}
C {lab_wire.sym} 0 -260 0 0 {name=l1 sig_type=std_logic lab=r}
C {sg13g2_pr/rppd.sym} 60 -200 0 0 {name=Rbr value=8008 w=0.5e-6 l=15.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 60 -260 60 -230 {lab=r}
N 60 -170 60 -130 {lab=rbr}
N 60 -130 120 -130 {lab=rbr}
C {lab_wire.sym} 60 -130 0 0 {name=l2 sig_type=std_logic lab=rbr}
C {sg13g2_pr/npn13G2.sym} 140 -130 0 0 {name=Qr model=npn13G2 spiceprefix=X Nx=1}
N 160 -260 160 -160 {lab=r}
N 160 -130 220 -130 {lab=gnd}
N 220 -130 220 120 {lab=gnd}
N 160 -100 160 -85 {lab=er}
N 160 -85 160 -70 {lab=er}
C {lab_wire.sym} 160 -85 0 0 {name=l3 sig_type=std_logic lab=er}
C {sg13g2_pr/rppd.sym} 160 -40 0 0 {name=Rer value=423 w=2e-6 l=3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 160 -10 160 120 {lab=gnd}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=Rb value=500 w=2e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 320 -260 320 -230 {lab=r}
N 320 -170 320 -140 {lab=vb}
N 320 -140 420 -140 {lab=vb}
N 420 -140 480 -140 {lab=vb}
C {iopin.sym} 480 -140 0 0 {name=p2 lab=vb}
C {viastack/via.sym} 420 -110 0 0 {name=VCvbc0 model=via_tm1_tm2 vias="topvia2=25" w_um=8.90 l_um=8.90 spiceprefix=X}
N 420 -80 420 -60 {lab=}
C {sg13g2_pr/cap_cmim.sym} 420 -30 0 0 {name=Cvb model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
N 420 0 420 120 {lab=gnd}
C {sg13g2_pr/rppd.sym} 580 -330 0 0 {name=Rt value=1055 w=0.5e-6 l=1.81e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 580 -400 580 -360 {lab=vcc}
N 580 -300 580 -260 {lab=vcas}
N 580 -260 660 -260 {lab=vcas}
N 660 -260 720 -260 {lab=vcas}
C {iopin.sym} 720 -260 0 0 {name=p3 lab=vcas}
C {sg13g2_pr/rppd.sym} 580 -200 0 0 {name=Rbo value=30605 w=0.5e-6 l=60e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 580 -260 580 -230 {lab=vcas}
N 580 -170 580 -140 {lab=}
C {viastack/via.sym} 580 -110 2 0 {name=VRboM model=via_m1_tm2 vias="via1=1 via2=16 via3=16 via4=16 topvia1=4 topvia2=1" w_um=1.26 l_um=1.26 spiceprefix=X}
N 580 -80 580 120 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 660 -200 0 0 {name=Ccas model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 660 -260 660 -230 {lab=vcas}
N 660 -170 660 120 {lab=gnd}
C {iopin.sym} 900 -260 0 0 {name=p4 lab=es}
N 900 -260 960 -260 {lab=es}
N 960 -260 1060 -260 {lab=es}
C {viastack/via.sym} 960 -200 0 0 {name=VRe1 model=via_m1_tm2 vias="via1=40 via2=40 via3=40 via4=40 topvia1=9 topvia2=4" w_um=19.00 l_um=1.00 spiceprefix=X}
N 960 -260 960 -230 {lab=es}
N 960 -170 960 -140 {lab=}
C {sg13g2_pr/rppd.sym} 960 -110 0 0 {name=Re1 value=23.5 w=19.6e-6 l=1.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 960 -80 960 120 {lab=gnd}
C {viastack/via.sym} 1060 -200 0 0 {name=VCet model=via_tm1_tm2 vias="topvia2=49" w_um=12.90 l_um=12.90 spiceprefix=X}
N 1060 -260 1060 -230 {lab=es}
N 1060 -170 1060 -140 {lab=}
C {sg13g2_pr/cap_cmim.sym} 1060 -110 0 0 {name=Ce model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 1060 -80 1060 -50 {lab=}
C {viastack/via.sym} 1060 -20 0 0 {name=VCeb model=via_m1_m5 vias="via1=100 via2=100 via3=100 via4=100" w_um=15.00 l_um=15.00 spiceprefix=X}
N 1060 10 1060 120 {lab=gnd}
T {reference: Rref, Qr (Nx=1, low density), Rer} -60 -470 0 0 0.25 0.25 {}
T {Q1 base feed vb (Rb ballast, Cvb)} 280 -470 0 0 0.25 0.25 {}
T {CB base vcas (Rt/Rbo, Ccas)} 540 -470 0 0 0.25 0.25 {}
T {Q1 DC emitter return es (Re1 || Ce)} 890 -470 0 0 0.25 0.25 {}
