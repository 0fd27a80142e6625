# `stage`: one D-band cascode stage (IHP SG13G2, 2.0 V)

`stage.sch` (xschem) is the block; `tb_stage.sch` its bench (50 ohm S-parameter ports, 2.0 V supply);
`layout_estimate.toml` the interconnect C of its signed-off layout on the schematic's nets (below).
Its table is `spec/stage.toml`: a third of the LNA's gain and power, the LNA's band, S11 and NF.

Figures of today's stage: `python -m lumnet signoff stage` at commit ec5ff48 (LUMNET_JOBS=2; the stage has not
changed since), unless a paragraph names another run; sections that record earlier rounds say so, with their
commit. cmim capacitances by hand from the kit's cmim model at typical (1.5 fF/um2 of area plus 0.04 fF/um of
perimeter).

## Topology

| part | devices | role |
|---|---|---|
| core | Q1 npn13G2 Nx=5 (common emitter), Q2 Nx=4 (common base) | cascode: Vce 0.8 V + 1.2 V, both under the model's 1.6 V at DC |
| input | Cin (cmim 24.2 um), Tsh 122 um to vb (Cvb), Tser 9 um, Te 62.5 um (w 10, ends on the ground: one signal stub) | 50 ohm to Q1 near its noise optimum; Te is emitter degeneration: it widens the input match |
| output (sixth order) | LA = Tla 86.5 um, L1 = Tl1 72 um to vcc (Cvcc), LS/2 - CS - LS/2 = Ts1 13 um, Cs 5.3 um (43 fF), Ts2 16.5 um, L2 = Tl2 172.5 um to vbo (Cvbo), LB = Tlb 4.5 um | the network of the D-band LNA paper on sixth-order matching networks (section II, Fig. 2), into 50 ohm |
| bias | Qr Nx=1, Rref 3.0 um (rppd), Rbr = 5 x Rb (base ballast so the mirror copies Q1's Nx), Rt / Rbo divider to vcas (Ccas) | Ic(Q1) 6.34 mA at typical (`python -m lumnet.bias --rf` at commit ec5ff48; the fixed-seed MC's mean 6.41 mA) |
| via stacks | 13 `viastack/via.sym` instances (circuits/viastack): TopMetal2 down to Q1 E, B, Q2 C, B, Qr E, the cmim plates and Rbo | R from the ITF per via and level, L (Hoer & Love) from the stack's height and cross-section: the counts are the layout's (`python -m lumnet viastacks stage`) |

Every inductor is our coplanar line (circuits/tline, TopMetal2 with ground walls; its model counts the drawn end
stubs, `stub=`), every capacitor a cmim, every resistor an rppd, and every vertical connection from TopMetal2 to a
device its via stack. Cs is the coupling capacitor CS of that paper's network (section II): halving it (the planted
fault `cs_half`) pulls the band in: S21 flatness 3.55 dB at the slow HBT corner (limit 3; `python -m lumnet signoff
stage` at commit ec5ff48).

## The layout estimate (why the schematic view carries its layout's C)

The schematic alone and its extraction differed by 15 to 20 GHz in centre frequency: a few fF at a node of the
output network move the band by 5 to 10 GHz (measured on this stage: the collector stack of Q2, 4.9 fF, moved the
S21 peak by 10 GHz; each tee of the output network, 1.3 fF, by about 1 GHz). No sizing met the band rows on both
views at the HBT corners (best found: 0.2 to 0.6 dB short). (An earlier round, commit 466cc22; runs not recorded.)
Today the schematic view alone (printed, not gated) reads S21(140) 5.34 / 3.89 dB (typ / hbt_wcs) and S11 over the
band -6.58 dB at its worst, against 8.71 / 6.73 dB and -10.85 dB with the estimate (`python -m lumnet signoff
stage` at commit ec5ff48). A mm-wave designer simulates the schematic with the
parasitics of its layout, so the annotated view here (the gated one beside the extracted view) is the xschem netlist in its bench plus
`layout_estimate.toml`: the capacitors of the signed-off layout's extraction, mapped onto the schematic's nets
(lumnet/estimate.py), attached in the bench by hierarchical name (`x1.c2`), never drawn in the block. Each sign-off
extracts the layout again and fails when the committed estimate differs from the fresh extraction on any net by more
than 15 % of the fresh value and more than 0.5 fF (lumnet/estimate.py `compare`: the larger of the two is the
tolerance; at commit ec5ff48 the estimate is current). After a change of layout or sizes, `.venv/bin/python -m lumnet estimate stage` writes it anew (commit it).
What the estimate leaves out: capacitors between two nets that no schematic net names (none of the RF path).

## How the sizes were found

An earlier round (commit 61b6108; the `python -m lumnet centre stage` runs were not recorded beyond the figures here).
`python -m lumnet centre stage` (lumnet/centre.py, set-up in `centre.toml`): Nelder-Mead from the sizes as drawn,
a fixed initial simplex, 150-250 evaluations (a count); each evaluation is the table's .sp rows at typ, hbt_bcs,
hbt_wcs, cap_bcs and cap_wcs on the annotated view; it maximises a soft minimum of the margins (width 0.25 dB, so
a row that no size can help does not drag the others to their limits); that round also kept the planted faults
`cs_half` and `nx_half` missing a row by at least 0.3 dB, which the optimiser no longer does (a design is never held
weaker so that a fault gets caught). Then `python -m lumnet viastacks stage --write` (the layout's via
counts into the schematic) and `python -m lumnet estimate stage` (DRC, LVS, extraction, the layout estimate), and
the centring once more on the new estimate: a second round did not raise the worst margin (0.09 dB, the NF at
hbt_wcs) and its sizes failed TM1.b, so the first round's sizes stand.
The bias is held by the Monte Carlo: the mirror spread 12 % (one sigma) then, so typical power stays near 15 mW
(today: 10.3 % over the fixed seed's 20 runs, PDC 15.4 mW at typ, `python -m lumnet signoff stage` at commit
ec5ff48).

## What the truthful models cost (issue 6), the stage as it was drawn

S21 peak at typical on the annotated view (1 GHz grid) and the worst rows at the slow HBT corner. Each row is a
`python -m lumnet signoff stage` of its step, not recorded beyond these figures: the first six rows at commit
61b6108 (issue 6), the last at commit 4d4ab69. The last row is today's stage: `python -m lumnet signoff stage` at
commit ec5ff48 gives its figures again (S21 peak at 140 GHz from the same run's annotated .sp at typ).

| step | S21 peak | S21(140) typ / hbt_wcs | flatness hbt_wcs | NF hbt_wcs (IEEE, 290 K) |
|---|---|---|---|---|
| before: Gupta-corrected line, no stubs, no via stacks | 138 GHz | 7.93 / 6.22 dB | 1.56 dB | 7.76 dB (7.63 at 300.15 K) |
| + the thick-strip line model (Heinrich) | 145 GHz | 7.70 / 6.11 dB | 1.00 dB | 7.71 dB |
| + the end stubs in every line's model length | 141 GHz | 7.96 / 6.30 dB | 1.31 dB | 7.70 dB |
| + the via stacks (Q2's base through one TopVia1, 4.5 ohm) | 140 GHz | 7.85 / 5.93 dB | 1.67 dB | 8.10 dB |
| + Q2's base stack widened to six TopVia1 (1.1 ohm) | 141 GHz | 7.90 / 6.13 dB | 1.44 dB | 7.93 dB |
| re-centred, new layout and estimate | 140 GHz | 8.55 / 6.69 dB | 2.01 dB | 7.91 dB |
| the line's dielectric loss made AC-only, Rref 2.15 -> 3.0 um | 140 GHz | 8.71 / 6.73 dB | 2.01 dB | 7.92 dB |

The last step: the line model's dielectric loss was a plain shunt resistor in every segment, so Tsh and Tser drew
about 23 uA from Q1's base node at DC (found by the bias-cell work, circuits/bias). Without that leak the mirror
gave 8.3 mA and 20 mW; Rref from 2.15 to 3.0 um held 6.4 mA (commit 4d4ab69, run not recorded; 6.34 mA today,
`python -m lumnet.bias --rf` at commit ec5ff48).

The NF rows are IEEE figures (T0 = 290 K): ngspice refers its .sp noise figure to the circuit temperature, 0.13 dB
lower here (lumnet/measure.py `nf_ieee_db`; the first row's 7.76 against 7.63 dB).

## Where it stands (worst corner over 7 corners, both gated views, after issue 6)

Figures: `python -m lumnet signoff stage` at commit ec5ff48 (its table, its views side by side, its MC lines and the
bias under drive; mu to four digits from build/signoff/stage.json, and where it sits from the same run's .sp data).

| row | typical | worst | limit |
|---|---|---|---|
| S21 at 140 GHz | 8.7 dB | 6.7 dB (hbt_wcs) | >= 6 dB |
| flatness 125-155 GHz | 1.4 dB | 2.0 dB (hbt_wcs) | <= 3 dB |
| S11 125-155 GHz | -12.1 dB | -10.8 dB (hbt_bcs) | <= -10 dB |
| NF 125-155 GHz (IEEE) | 6.6 dB | 7.92 dB (hbt_wcs) | <= 8 dB |
| mu, 1-300 GHz | 1.003 | 1.003 (at 1 GHz: 1/\|S22\| of the output, a nearly lossless choke to a MIM there) | >= 1 |
| DC power | 15.4 mW | 18.4 mW (MC max; mirror sigma 10.3 %) | <= 20 mW |

Printed beside the DC Vce row (gating nothing; the annotated view, the same run): at the P1dB drive Q2's
instantaneous Vce peaks at 1.9-2.0 V (the model's vce_max, 1.6 V, is a DC figure); under that drive the supply
current settles 2.5-5.3 % above its DC value (class-AB rectification) and Q2's base moves by +4 to +27 mV (under
1.6 % of its 1.68-1.73 V; +27 mV at hbt_bcs).
The binding margins are thin where the device decides, NF at the slow HBT corner (0.08 dB), and at 1 GHz, where mu
is 1/|S22| of a nearly lossless output: a damped supply decoupling (a small resistor with Cvcc, as the "low-Q
multi-turn coils" that isolate the supply in the D-band LNA paper on sixth-order matching networks, section III)
would give the stability row a margin there; the next stage issue.
