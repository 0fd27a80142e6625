# `bias`: the bias cell of one cascode stage (issue 7)

Issue 7 asks for each stage's bias from an HBT mirror whose spread is designed down: the mirror current's one
sigma at most 5 % in the kit's mismatch Monte Carlo, mean + 3 sigma DC power under the limit, the common-base base
from a divider, every bias node decoupled by a cmim, no ideal element. The stage's mirror as drawn spreads 10.3 %
(its own MC, 20 runs, seed 20261216; 9.7 % over 200 runs). This cell spreads 3.6 % at that seed in its bench
(2.3-3.6 % at ten other seeds, 3.4 % over 200 runs; hand analysis 3.2 %), 3.2 % in the stage's own MC.

**Where the figures come from.** Unless a paragraph names another run, every simulated figure of this README is from
a run at commit ec5ff48 (LUMNET_JOBS=2): the cell `bias.sch` and the mirror as drawn from `python -m lumnet.bias`,
`bias_gain.sch` from `python -m lumnet.bias --cell bias_gain`, the stage's own figures and the RF cost from
`python -m lumnet.bias --rf` (and the variant of it named in that section). Resistor values are the rppd formula
below (lumnet.bias.rppd_ohm), cmim values by hand from the kit's cmim model at typical (1.5 fF/um2 of area plus
0.04 fF/um of perimeter). Figures of earlier design rounds say so, with their commit.

| file | what |
|---|---|
| `bias_gain.sch` | the same drawing sized for the LNA's gain stages (below) |
| `bias.sch` / `bias.sym` | the cell (xschem): pins `vcc`, `vb` (Q1's base feed: the far end of the stage's line Tsh), `vcas` (the common-base base), `es` (Q1's DC emitter return: the far end of Te), `gnd` |
| `tb_bias.sch` | its bench: the cell with the stage's cascode on 2.0 V: Q1 (Nx=5) with Tsh, Tser and Te, Q2 (Nx=4), the stage's via stacks at Q1 and Q2 (DC only, no ports) |
| `../../benches/bias/` | ngspice decks: `op` (every probe), `sens` (area sensitivities by `alter`), `mc` (fixed-seed mismatch MC), `rppd` (each resistor alone) |
| `../../lumnet/bias.py` | the bench view, the runs, THE hand analysis (`hand`, `selfheating_shift`, `res_corner_exponent`, `emitter_line_shift`), the bench with its lines as ideal DC shorts (`lines_shorted`), the stage with the cell adopted (`adopt`), the report and the RF cost (`report`, `rf_cost`) |
| `../../tests/test_bias.py` | the gate and the hand analysis against the simulator (below) |

    .venv/bin/python -m lumnet.bias          # the cell's figures again (24 s at commit ec5ff48)
    LUMNET_JOBS=2 .venv/bin/python -m lumnet.bias --rf   # and the RF cost (3 min more at 2 runs at a time, ec5ff48)
    .venv/bin/python -m pytest -q -p no:cacheprovider tests/test_bias.py

## The cell

Reference branch `vcc - Rref - r`, `Qr` (npn13G2 Nx=1) with its emitter resistor `Rer` and its base
ballast `Rbr` from `r`; Q1's base fed from `r` through `Rb` to `vb` (decoupled by `Cvb`, the end of Tsh); Q1's
emitter returns through Te to `es`, where `Re1` (DC degeneration) goes to ground and `Ce` bypasses it at RF;
`vcas` from the divider `Rt`/`Rbo`, decoupled by `Ccas`.

| element | size | value | role |
|---|---|---|---|
| Rref | rppd 2 x 18 um | 2361 ohm | sets Iref = 0.41 mA (Qr 0.40, the bases 10 uA); large area: 0.28 % mismatch |
| Qr | npn13G2 Nx=1 | 0.400 mA | reference at a third of Q1's current density (0.40 against 1.13 mA per Nx) |
| Rer | rppd 2 x 3.45 um | 481 ohm | Qr's emitter degeneration, 192 mV; centres Ic1 = 5.65 mA |
| Rbr / Rb | rppd 0.5 x 15.5 um / 2 x 3.6 um | 8.0 k / 500 ohm | base ballast: about equal drops Ibr Rbr, Ib1 Rb (4.3, 4.7 mV), so beta's corners move both bases alike |
| Re1 | rppd 20 x 1.5 um | 23.0 ohm | Q1's emitter degeneration, 130 mV at 5.66 mA; 0.28 mA/um (kit Imax 1.2 mA/um) |
| Ce | cmim 15 x 15 um | 0.34 pF | RF bypass of Re1 at the end of Te (3.3 ohm at 140 GHz) |
| Rt / Rbo | rppd 0.5 x 3.62 um / 0.5 x 60 um | 1975 / 30.6 k ohm | vcas = 1.86 V (raised by Re1's drop, so Q1 keeps Vce 0.82 V) |
| Cvb, Ccas | cmim 16 x 16, 30 x 30 um | 0.39, 1.35 pF | the AC grounds of Q1's base feed (the end of Tsh or of an interstage L2) and of the CB base. The stage's 10 x 10 and 12 x 12 um (152, 218 fF) left -j5.2 ohm in the CB base at 140 GHz, which its beta carries into the cascode: the LNA's centring (circuits/lna/README.md) grew them, +1.2-1.6 dB of S21 at hbt_wcs. The RF cost below is measured both ways |
| VRe1, VCet, VCeb, VCvbc0, VRboM | our via stacks | | Re1's head up to TopMetal2 (es); Ce's top plate to es (49 TopVia2), its bottom plate down a Metal5-Metal1 ring to the ground plane; Cvb and Rbo as in the stage. Counts are this README's estimate: no layout of the cell exists yet |

Operating point at typical (bench; `python -m lumnet.bias`): Ic1 5.645 mA, Icr 0.400 mA, Vce(Q1) 0.820 V, Vce(Q2) 1.026 V, Vce(Qr) 0.840 V,
DC power 12.23 mW for the bench (0.96 mW of it the cell: reference, divider, base currents), against 15.4 mW
for the stage as drawn (which runs 6.34 mA, below; `python -m lumnet.bias --rf`). No ideal element: npn13G2, rppd, cap_cmim and our via stacks
only (tested).

Nothing but Q1's base current leaves `vb`: our line model (circuits/tline) has no DC path to ground (its
dielectric loss is a resistor with a blocking capacitance of its own in every segment). With Tsh and Tser replaced by ideal DC
shorts Ic1 moves by +0.0014 % (tested within 0.1 %), and a dielectric 100 times lossier moves nothing (tested to
1e-6). The one DC element of the lines in Q1's loop is Te's metal, 0.10 ohm: shorted too, Ic1 rises 0.267 %
(hand I_E R_Te / D1: 0.274 %; tested within 10 % of the hand figure). So the cell's current does not depend on the
bias lines' dielectric model, and a model that conducted at DC would show: planted in the test (the dielectric's
140 GHz conductance as a resistor to ground, 23 uA from vb through Tsh and Tser), Ic1 falls 10.2 % (the test's
planted model run at commit ec5ff48 from Python; tests/test_bias.py holds it below -5 %).

## Hand analysis

**The device.** Every npn13G2 instance draws its area from `agauss(1, 0.1, 1)` in the `hbt_*_mismatch` sections
(`sg13g2_hbt_mod_mismatch.lib`): 10 % one sigma whatever its size. `area` scales every current, resistance,
capacitance and the thermal resistance of the VBIC model together, so at fixed terminal voltages Ic scales by
exactly the area: `alter` of the area by 1 % moves Ic by 1.000 % at fixed Vbe (checked, self-heating on). What
matters in a circuit is the device's terminal `V' = Ic dVbe/dIc`: `V' = nf V_T + Ic re(Nx)` (nf 1.018,
re = 7.13 x 4/Nx ohm, the kit's own card), measured on a single device at fixed Vce with self-heating on (a sweep at
commit 057fab9, run not recorded; tests/test_bias.py holds the hand formula at two of these points within 3 %):

| J (mA per Nx) | 0.3 | 0.6 | 1.0 | 1.14 | 1.66 | 2.0 |
|---|---|---|---|---|---|---|
| V' measured (mV) | 35.3 | 44.0 | 55.2 | 59.0 | 72.7 | 81.3 |
| nf V_T + J x 28.5 ohm (mV) | 34.9 | 43.4 | 54.9 | 58.8 | 73.7 | 83.7 |

(self-heating lowers the terminal V', the base resistance over beta raises it; they roughly cancel). The internal
emitter resistance scales with the area, so it gives no protection against area mismatch.

**The mirror.** Node r carries Iref = (Vcc - Vr)/Rref. Qr: Vr = Vbe_r + Ir Rer + Ibr Rbr; Q1:
Vr - Ib1 Rb = Vbe_1 + (everything Q1's emitter current sees: its stack, Te, Re1) x I1. Linearised, with
`dVbe = V'(dI/I - dA)`:

    D1  = V'1 + I1 R_E1,tot + Ib1 Rb          (Q1's loop; the ballast acts as a degeneration of Rb/beta)
    Zr  = (V'r + Ir Rer + Ibr Rbr) / Ir        (the reference branch's incremental resistance)
    S_Q1 = d ln I1 / d ln A1 = V'1 / D1                                   ->  V_T/(V_T + R_E I) without the frills
    S_Qr = -(V'r / D1) / (1 + Zr/Rref)
    S_Rref = -(Zr Ir / D1)/(1 + Zr/Rref),  S_Rer = +(Ir Rer / D1)/(1 + Zr/Rref),  S_Re1 = -(I1 Re1)/D1,
    S_Rb = -Ib1 Rb / D1,                    S_Rbr = +(Ibr Rbr / D1)/(1 + Zr/Rref)
    sigma(I1)/I1 = sqrt( 0.1^2 (S_Q1^2 + S_Qr^2) + sum (S_R sigma_R)^2 )

Two things follow. Degeneration on Q1 (D1 up) divides both HBT terms, and S_Qr does not depend on Rer at all
(only through Zr/Rref): Qr's area moves Vr by V'r at fixed Ir, and Q1's loop turns that into current over D1. So
the reference side is best helped by a small V'r, that is a low current density in Qr (V' falls to nf V_T = 26 mV),
and a large Zr/Rref; a larger reference device does not help under this kit (10 % for every size), and no
area ratio can.

**The resistors.** rppd (r3_cmc, `resistors_mod_mismatch.lib`): `smm_rsh` 1.5 % for 1 um^2, `smm_w`, `smm_l`
0.01 um. Its one sigma is, measured against 400-run MCs of each size within 4 % (commit 057fab9, run not recorded;
tests/test_bias.py holds it within 20 % of an MC of each resistor),
`sigma_R^2 = (1.5 % f_body)^2/(w l) + (0.01/w)^2/l + (0.01 f_body/l)^2/w` (w, l in um; f_body the share of the body
in R = 260 l/(w + 0.012) + 70/(w + 0.012) ohm, itself within 0.2 % of the model). Kit quirk, recorded: the
section writes each `nsmm_*` as `gauss(1, 1, ...)`, i.e. 1 + N(0,1) standard deviations, so every rppd's MC mean sits
+0.1 to +1.2 sigma above its nominal value (400 runs, commit 057fab9, run not recorded; Re1: +0.33 %, 1.2 sigma);
part of why the MC mean of Ic1 (5.629 mA over 200 runs, seed 20261216, run at commit ec5ff48) sits 0.3 % below the
nominal 5.645 mA.

**The numbers** (hand from the op point's currents and voltages, `alter` in the simulator; both printed by
`python -m lumnet.bias` at commit ec5ff48, the stage's 6.34 mA by `python -m lumnet.bias --rf`):

| | stage mirror as drawn | this cell |
|---|---|---|
| Ic1 / Icr | 5.466 / 1.281 mA (6.34 mA in the stage, with its Qr emitter stack) | 5.645 / 0.400 mA |
| V'1, V'r | 57.5, 62.9 mV | 58.5, 37.7 mV |
| D1 | 89.3 mV (Rb Ib1 18.1 mV) | 207.4 mV (Re1, Te and stacks 144 mV, Rb Ib1 4.7 mV) |
| Zr, 1 + Zr/Rref | 66 ohm, 1.08 | 587 ohm, 1.25 |
| S_Q1 hand / alter | 0.644 / 0.651 | 0.282 / 0.281 |
| S_Qr hand / alter | -0.652 / -0.660 | -0.146 / -0.142 |
| S_Q2 alter | 0.007 | 0.004 |
| resistors (hand) | Rref -0.88, Rbr +0.23, Rb -0.20 | Rref -0.91, Rer +0.74, Re1 -0.63, Rb -0.02, Rbr +0.02 |
| sigma hand (HBT, rppd) | 9.21 % (9.17, 0.92) | 3.22 % (3.18, 0.55) |
| MC 200 runs, seed 20261216 | 9.64 % | 3.39 % |
| MC 20 runs, seed 20261216 | 10.58 % | **3.61 %** |

"As drawn" here is the same cell with Rer and Re1 shorted and the stage's sizes back (Rref 1 x 3.0, Rbr 1 x 38,
Rb 1 x 7.5, Rt 0.5 x 8 um): the same instances, so both MCs draw the same numbers; the stage itself has Qr's 5 ohm
emitter stack too (6.34 mA, 10.3 % at the seed in its own MC). The test holds the sigma ratio (2.84 simulated,
2.86 hand) within 12 %.

**Budget and design.** sigma^2 = 0.01 S_Q1^2 (1 + (V'r/V'1)^2/(1 + Zr/Rref)^2) + resistors. With Qr at a third of
Q1's density, V'r/V'1 = 0.64 and the reference term adds only 27 % to Q1's variance: S_Q1 = 0.28 gives 3.2 %, leaving
a 20-run sample of the fixed seed below 5 % with margin (chi-square, 19 degrees: P(s > 5 %) < 1e-3 at 3.2 %).
S_Q1 = 0.28 needs D1 = 3.5 V'1 = 207 mV: Re1 drops 130 mV, the stacks and Te 14 mV. At the same sigma a
reference at Q1's density (V'r = V'1) needs D1 = 250 mV (Re1 30 ohm; tried at the first centring, an earlier round
at commit 057fab9, run not recorded: 2.9 %, Q2's Vce 0.99 V, 1.4 mW more, and its emitter resistor made the stage
potentially unstable, below) and splitting Qr into M
instances helps the reference term only (M = 4: about 13 mV of D1 less). Ic1 is centred by Rer (S_Rer = +0.74):
481 ohm puts it at 5.645 mA. The bias current is set by resistors, and the res corners change rsh only
(cornerRES.lib: 234 / 286 against 260 ohm/sq) while the heads stay: Ic1 ~ rsh^x with x = sum S_R f_body = -0.74
(f_body each resistor's body share: Rref 0.985, Rer 0.93, Re1 0.85): +8.1 / -6.8 % by hand, +8.0 / -6.8 %
simulated (`python -m lumnet.bias`).

**Self-heating.** Rth = 3.26 kK/W (4/Nx)^0.9: Q1 (4.6 mW) runs 12.3 K above ambient, Qr (0.34 mW) 3.8 K. At fixed
current dVbe/dT = (Vj(1 + tnf T) - xis V_T - ea)/T + Ic re xre/T = -0.80 mV/K (Q1), -0.86 mV/K (Qr), so Q1's Vbe
sits 9.8 mV lower, Qr's 3.3 mV: the ratio Ic1/Icr rises by 6.6 mV/D1 = 3.2 % (simulated with and without the kit's
`selft`: 2.8 %, `python -m lumnet.bias`). A mirror at equal densities would cancel this; here it is a fixed offset
taken up by Rer; over the corners Q1's Vce moves by +-17 mV (+-0.25 K: 0.1 % of Ic1). Self-heating also lowers V'1:
S_Q1 is 0.281 with it and 0.311 without (alter; `bias.run_sens` on the bench with and without `selft`, run at
commit ec5ff48 from Python).

**Headroom.** 2.0 V = Vce(Q2) 1.03 + Vce(Q1) 0.82 + Q1's emitter 0.144 (Re1 0.130 + Te + stacks). Q1 keeps the
stage's 0.82 V (its Vcb is already -0.06 V), so the divider raises vcas from 1.72 to 1.86 V and Q2 gives up
0.14 V (1.16 to 1.03 V at the same current; the model's vce_max 1.6 V). A beta-helper (emitter follower) mirror would need
Vr = 2 Vbe + 0.14 V = 1.9 V and leave 0.1 V for Rref: not on 2.0 V.

**The base ballast.** Rb Ib1 is a degeneration of Rb/beta that costs no collector headroom and would work in the
MC (the mismatch leaves beta alone), but the HBT corners move beta by x1.9 / x0.56, so the ballast is kept small
and matched: Rb 500 ohm (Ib1 Rb 4.7 mV) against Rbr 8 k (Ibr Rbr 4.3 mV), so beta's corners move both bases alike
(hbt corners +5.3 / -5.6 %); at 10-20 GHz Rb damps Q1's base (below), and it isolates vb (Cvb 16 x 16 um: 2.9 ohm
at 140 GHz, by hand) from the mirror.

**The bypass and stability.** Re1 || Ce is capacitive between f_beta (0.5 GHz) and the Te-Ce resonance; the
device's current gain (fT/f) turns a capacitive emitter impedance into a negative resistance at the base, which
peaks near 1/(2 pi Re1 Ce) at about (fT/f) Re1/2, i.e. omega_T Re1^2 Ce/2: it grows with Re1^2 Ce. At 140 GHz Ce
must be small against Te's reactance (17.5 ohm: 20 pH). Simulated on the stage at the first centring (an earlier
round, commit 057fab9, runs not recorded; Rb = 2 k):
Ce 30 x 30 um (1.35 pF) made |S11| > 1 at 10-12 GHz at hbt_bcs (mu < 0); 20 x 20 um left 1 - |S11| = 0.005;
15 x 15 um 0.012. With Rb = 500 ohm and Ce 15 x 15 um the input kept 1 - |S11| >= 0.032 at every corner (at
15-17 GHz; 0.036-0.044 as drawn, at 1 GHz; the same round). mu over 1-300 GHz stays >= 1: 1.0032 at its lowest
(cap_bcs), as in the stage as drawn (`python -m lumnet.bias --rf` at commit ec5ff48; set at 1 GHz by the nearly
lossless output, |S22|). Ce's 3.3 ohm cancel a fifth of Te's reactance; a Te longer by
1/(omega^2 Ce L') = 12 um (74.5 um) gives it back (the S11 rows below; by hand).

## Results (bench, kit sections, one thread per run)

Monte Carlo, 20 runs of the `_mismatch` sections, `setseed` then `mc_source` every run (`python -m lumnet.bias` at
commit ec5ff48):

| seed | 20261216 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 200 runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sigma(Ic1), this cell | **3.61 %** | 2.79 | 3.46 | 3.29 | 2.81 | 3.01 | 2.68 | 3.06 | 3.57 | 2.27 | 3.54 | 3.39 % |
| sigma(Ic1), mirror as drawn | 10.58 % | 9.63 | 10.46 | 10.36 | 7.76 | 9.32 | 6.29 | 10.47 | 12.21 | 6.16 | 10.43 | 9.64 % |

At the fixed seed: mean Ic1 5.621 mA, bench power 12.18 +- 0.40 mW (max 12.82): mean + 3 sigma 13.40 mW against
20 mW. In the stage's own MC bench with the cell adopted (below; the cell with the stage's Cvb and Ccas):
3.17 % (200 runs 3.18 %), PDC max 12.81 mW (as drawn 18.42), mean + 3 sigma 13.31 mW (19.41), S21(140) min 8.09 dB
(7.90); with the cell as drawn today (the LNA's Cvb and Ccas, `python -m lumnet.bias --rf`) the same but S21(140)
min 8.53 dB.

Corners (bench, `python -m lumnet.bias` at commit ec5ff48): window stated and tested (tests/test_bias.py): Ic1 at
typical 5.65 mA +- 2 %, every corner within +-12 %, the res corners within 1 % of (rsh/260)^x.

| corner | typ | hbt_bcs | hbt_wcs | cap_bcs | cap_wcs | res_bcs | res_wcs |
|---|---|---|---|---|---|---|---|
| Ic1 (mA) | 5.645 | 5.943 (+5.3 %) | 5.327 (-5.6 %) | 5.645 | 5.645 | 6.095 (+8.0 %) | 5.259 (-6.8 %) |
| P bench (mW) | 12.23 | 12.83 | 11.59 | 12.23 | 12.23 | 13.23 | 11.38 |
| Vce Q1 / Q2 (V) | 0.820 / 1.026 | 0.835 / 1.003 | 0.801 / 1.053 | | | 0.815 / 1.031 | 0.825 / 1.021 |

## `bias_gain.sch`: the same cell sized for the LNA's gain stages (7.65 mA into Q1 at Nx=4)

The LNA runs its first stage at the noise current above (5.65 mA, Q1 Nx=5: 1.13 mA per emitter) and its gain stages
2 and 3 nearer the density of peak fT (kit facts: 2.3-2.6 mA per Nx at Vce 1 V): Q1 at Nx=4 and 7.65 mA, 1.9 mA per
emitter. `bias_gain.sch` is `bias.sch` as drawn, resized: Rref 2 x 10.2 um (1353 ohm), Rer 2 x 3.0 um (423 ohm),
Re1 19.6 x 1.5 um (23.5 ohm), Rt 0.5 x 1.81 um (1056 ohm); the rest as bias.sch. Placed as BIAS2 and BIAS3 with
`schematic=bias/bias_gain.sch` (one symbol, two sizings, as the LNA's networks); `python -m lumnet.bias --cell
bias_gain` measures it in this bench with the bench's Q1 at Nx=4.

**Why these values (hand analysis, then the bench).** A smaller Q1 at a higher current has a larger terminal
V'1 = nf V_T + Ic re(Nx) = 26 + 7.65 mA x 7.13 ohm = 81 mV. With bias.sch's drops scaled to the current (Re1
14.1 ohm, D1 = 218 mV; an earlier round at commit 53ff4b5, runs of `python -m lumnet.bias --cell bias_gain` and
`python -m lumnet mc lna` not recorded) Q1's area sensitivity V'1 / D1 was 0.37: hand sigma 4.1 %, 4.3 % over 200
runs, and at 20 runs two seeds of ten read 5.6 and 5.8 % in the LNA, over the row. So D1 is raised to 288 mV: Re1 23.5 ohm
(181 mV), Rer raised by the same drop on the reference side (Ir dRer = I1 dRe1), Rref trimmed for 7.65 mA. The
72 mV more across Re1 would come off Q1's Vce; Rt raises vcas by as much (1.93 V), so Q1 keeps 0.80 V and Q2 gives
up the difference (1.05 -> 0.99 V, where its fT has room).

Figures: `python -m lumnet.bias` and `python -m lumnet.bias --cell bias_gain` at commit ec5ff48.

| | bias.sch (Q1 Nx=5) | bias_gain.sch (Q1 Nx=4) |
|---|---|---|
| Ic1 / Icr at typ | 5.645 / 0.400 mA | 7.665 / 0.628 mA |
| V'1, D1 (Q1's loop) | | 81.0 mV, 288.4 mV |
| Vce Q1 / Q2 at typ | 0.820 / 1.026 V | 0.800 / 0.987 V |
| area sensitivity Q1 (hand / alter), Qr | | 0.281 / 0.281, -0.112 / -0.109 |
| sigma hand (HBT, rppd) | 3.2 % | 3.07 % (3.02, 0.56) |
| MC, seed 20261216, 20 runs / 200 runs | 3.61 / 3.39 % | **3.45** / 3.27 % |
| seeds 1-10 (20 runs) | 2.27-3.57 % | 2.29-3.39 % |
| corners (Ic1) | -6.8 .. +8.0 % | -6.5 % (res_wcs) .. +7.5 % (res_bcs) |
| bench power at typ | 12.23 mW | 16.75 mW |

## RF cost (the stage's own netlist in a copy, annotated view, 7 corners)

`lumnet.bias.adopt` puts the cell into the stage's xschem netlist (its bias elements out, the cell's in, Te's far
end on `es`); the stage then carries the bench's Ic1 (5.645 mA at typical; tested within 0.5 % at typ and
hbt_wcs). The stage as drawn runs 6.34 mA in this view (the same in its own sign-off; Rref 1 x 3.0 um since the
line model's fix; with the leaky model it ran 5.65 mA): its own Rref at 3.45 um puts it at 5.651 mA, the second
column, where the cell's own cost shows at equal current.

Two sets of cell columns. **Cell with the stage's decoupling**: the cell with its Cvb and Ccas set back to the
stage's 10 x 10 and 12 x 12 um, as the proposed change below adopts it (the first RF cost of the cell, commit 057fab9,
was measured so). Figures: `lumnet.bias.rf_cost` with the cell text passed through that substitution (the one
tests/test_bias.py `_stage_decoupling` makes), run at commit ec5ff48 from Python; it gives the first four columns.
**Cell as drawn today** (the LNA's Cvb 16 x 16 and Ccas 30 x 30 um): `LUMNET_JOBS=2 python -m lumnet.bias --rf` at
commit ec5ff48, which gives the first two columns alike.

| row (worst corner) | as drawn (6.34 mA) | as drawn, Rref 3.45 um (5.65 mA) | cell, stage's decoupling, Te 62.5 um | the same, Te 74.5 um | cell today, Te 62.5 um | cell today, Te 74.5 um | limit |
|---|---|---|---|---|---|---|---|
| S21(140) typ | 8.71 dB | 8.55 | 8.71 | 8.42 | 9.26 | 8.96 | |
| S21(140) hbt_wcs | 6.73 dB | 6.58 | 6.60 | 6.41 | 7.14 | 6.95 | >= 6 |
| NF(140) .noise typ / hbt_wcs (IEEE) | 5.99 / 7.24 dB | 5.94 / 7.19 | 5.98 / 7.23 | 6.01 / 7.24 | 5.92 / 7.17 | 5.93 / 7.16 | <= 8 |
| NF band hbt_wcs | 7.92 dB | 7.88 | 7.94 | 7.92 | 7.95 | 7.92 | <= 8 |
| S11 band hbt_bcs | -10.85 dB | -10.86 | -10.13 | -10.66 | **-8.32** | **-8.55** | <= -10 |
| S11 band typ | -12.13 dB | -12.12 | -11.12 | -12.12 | -9.36 | -10.03 | |
| flatness hbt_wcs | 2.01 dB | 2.02 | 2.22 | 2.16 | 2.55 | 2.49 | <= 3 |
| OP1dB hbt_wcs | 2.08 dBm | 1.72 | 0.36 | 0.39 | 0.16 | 0.21 | >= -5 |
| PDC typ / max over corners | 15.4 / 16.8 mW | 13.7 / 15.0 | 12.2 / 13.2 | 12.2 / 13.2 | 12.2 / 13.2 | 12.2 / 13.2 | <= 20 |
| highest Vce | 1.22 V | 1.21 | 1.05 | 1.05 | 1.05 | 1.05 | <= 1.6 |
| mu min 1-300 GHz | 1.0032 | 1.0032 | 1.0032 | 1.0032 | 1.0032 | 1.0032 | >= 1 |

With the stage's decoupling, at equal current the emitter bypass costs 0.04 dB of NF at 140 GHz (typ and hbt_wcs),
0.06 dB of band NF at hbt_wcs, and nothing in S21 (+0.16 dB typ, +0.02 dB hbt_wcs); the match moves (Ce in series
with Te), which Te + 12 um restores. P1dB falls 1.2-1.4 dB with Q2's 0.14 V. Against the stage as it is drawn today,
S21 at hbt_wcs is 0.13 dB lower and NF 0.01-0.02 dB different: its extra 0.69 mA buys S21(hbt_wcs) +0.15 dB for NF
(band, hbt_wcs) +0.04 dB and 1.7 mW. The NF row binds (7.94 against 8 dB; the cell at 6.34 mA would sit near
7.98, by hand), so the cell stays at 5.65 mA. To follow the stage's 6.34 mA instead: Rer 2 x 4.1 um (565 ohm) gives
6.33 mA, Q1's Vce then 0.79 V (Rt re-trimmed for 0.82 V), bench power 13.6 mW (an earlier run at commit 057fab9,
not recorded).

With the cell as drawn today the CB base's larger decoupling shows in one stage as in the LNA: S21(140) +0.55 dB at
typ and hbt_wcs over the stage's decoupling, NF(140) 0.06 dB lower; but the stage's input match moves: S11 at hbt_bcs
-8.32 dB, past the stage's -10 dB row, and Te + 12 um does not restore it (-8.55 dB). The stage would need its input
re-centred to adopt the LNA's Ccas; the proposed change below keeps the stage's Cvb and Ccas.

## Proposed change to circuits/stage/stage.sch (not made here; the stage's owners)

Equivalent to `lumnet.bias.adopt` (checked: the same netlist up to unnamed nets and two stack names):

    Rref  w=1e-6 l=3.0e-6   -> w=2e-6   l=18e-6    (value=2361)
    Rbr   w=1e-6 l=38e-6    -> w=0.5e-6 l=15.5e-6  (value=8008)
    Rb    w=1e-6 l=7.5e-6   -> w=2e-6   l=3.6e-6   (value=500)
    Rt    w=0.5e-6 l=8e-6   -> w=0.5e-6 l=3.62e-6  (value=1975)
    VQrE (Qr emitter stack to TopMetal2)  -> Rer rppd w=2e-6 l=3.45e-6 (value=481) at 120 60 (P on Qr's E, M on l5 = gnd),
                                             label er on Qr's emitter
    l32 (Te's far end, lab=gnd)           -> lab=es
    add: VRe1 via_m1_tm2 "via1=40 via2=40 via3=40 via4=40 topvia1=9 topvia2=4" w_um=19 l_um=1 (a = es),
         Re1 rppd w=20e-6 l=1.5e-6 to gnd,
         VCet via_tm1_tm2 "topvia2=49" w_um=12.9 l_um=12.9 (a = es), Ce cap_cmim w=l=15e-6,
         VCeb via_m1_m5 "via1=100 via2=100 via3=100 via4=100" w_um=l_um=15 (b = gnd)
    then: Te l=62.5u -> 74.5u (or let `python -m lumnet centre stage` move it), `lumnet viastacks stage --write`
    and `lumnet estimate stage` once layout/stage.py draws Rer, Re1, Ce and their stacks.

The header comment of stage.sch names the mirror and would change with it. layout/stage.py refuses the new
netlist until it places Rer (at Qr's emitter instead of the ground stack), Re1 and Ce at Te's end (Te no longer
ends on the ground metal: its end becomes a TopMetal2 pad over Ce's top plate). For spec/stage.toml an MC row
would hold the figure in the sign-off:
`[[mc_row]] id = "mc_ic_sigma", what = "one-sigma spread of the mirror current, % of its mean", unit = "%",
op = "<=", limit = 5.0, source = "ours (issue 7): mirror current sigma at most 5 % in the Monte Carlo"`
(lumnet/benches.mc_result has `ic_sigma_ma` and `ic_mean_ma` already).

## Tests (tests/test_bias.py)

THE gate at spec/stage.toml [mc] (20 runs, seed 20261216) and reproducible; the gate just inside and just past;
the mirror without degeneration failing it; the kit numbers the hand reads; the hand area sensitivities against
`alter` (within 10 %) with and without degeneration; the sigma ratio with/without degeneration against the hand
ratio (200-run MCs, within 12 %) and each 200-run sigma against its hand sigma (15 %); the 20-run sigma against the
200-run one (the chi-square 99 % band); the rppd values (0.5 %) and spreads (20 %) against the kit model; the
self-heating shift against its hand estimate (40 %); Q1's current independent of the lines' dielectric (Tsh and
Tser as ideal DC shorts: 0.1 %; a dielectric 100 times lossier: 1e-6; the current through Rb is Ib1: 1 %), past
that limit the model that conducted at DC (planted: Ic1 -10.2 %, held below -5 %) and Te's metal (shorted: +0.27 %, against its hand
estimate within 10 %); the corners' window and the res corners against (rsh/260)^x (1 %); mean + 3 sigma power
under 20 mW; kit devices and our stacks only, every bias node with a cmim; `adopt`'s refusals; the stage with the
cell adopted (with the stage's Cvb and Ccas) carrying the bench's current (0.5 %), against the stage as drawn
(S21(140) within 0.5 dB, NF(140) within 0.1 dB at typ and hbt_wcs), with the LNA's Cvb and Ccas 0.2-1.5 dB more
S21(140), and unconditionally stable both ways at typ and hbt_bcs. 19 tests, 25 s
(`LUMNET_JOBS=2 .venv/bin/python -m pytest tests/test_bias.py` at commit ec5ff48).

## Limits

- No layout of the cell: the via stacks at Re1 and Ce are estimates (counts and cross-sections as the layout
  would draw them); Ce's plate inductance is not in the kit's cmim model. The extracted view of the stage with the
  cell does not exist until layout/stage.py draws it.
- The stage as drawn holds 6.34 mA at typical (`python -m lumnet.bias --rf` at commit ec5ff48; Rref 1 x 3.0 um
  after the line model's fix), 12 % above this cell's 5.65 mA; its Rref at 1 x 3.45 um gives 5.651 mA. Which current the stage keeps is the
  stage's owners' call (the NF row at hbt_wcs against S21 and P1dB, above); the cell moves with one resistor.
- The kit's 10 % area mismatch for every size is pessimistic for a Nx=5 device; silicon would let a smaller Re1 do.
- In the LNA (circuits/lna/README.md: swap `lna/bias.sym` for `bias/bias.sym`, give `cascode` a pin for Te's far
  end and wire it to `es`): the pins are the same plus `es`, the symbol's instances are `BIAS1..3` with
  `spiceprefix=X` as there. Both symbols write a subcircuit named `bias`: swap all three, never mix them in one
  netlist. Stages 2 and 3 take their base current through the previous network's L2 line instead of Tsh: no DC
  path to ground there either, and its metal (below an ohm) carries only Ib1 (10 uA: a few uV against D1's 207 mV),
  so one Rer serves all three stages.
