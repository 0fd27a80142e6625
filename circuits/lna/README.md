# `lna`: the three-stage D-band cascode LNA (IHP SG13G2, 2.0 V), its sign-off at schematic level (issue 7, in progress)

The brief's block (use case 2; Fig. 7 of the paper): three npn13G2 cascode stages, MN1 bringing the 50 ohm source
to the first device's noise optimum, MN2 between the first stage's common-emitter collector and its common-base
emitter, two sixth-order interstage networks (MN3, MN4) and a sixth-order output network (MN5) that absorbs the
output pad; each stage biased by an emitter-degenerated HBT mirror (circuits/bias), every inductor our line, every
bias and supply node decoupled by a cmim, no ideal element. Drawn as xschem cells that every stage reuses; signed off
by `python -m lumnet signoff lna` on two views at 7 corners with a 20-run Monte Carlo on each (issue 7).

| file | what |
|---|---|
| `lna.sch` / `lna.sym` | the block: pins `in`, `out`, `vcc`, `gnd` |
| `cascode.sch` / `.sym` | the cascode of stages 2 and 3: Q1 CE + Q2 CB, their via stacks, the emitter line Te to the pin `es` |
| `cascode_mn2.sch` | stage 1's cascode (instance CAS1, `schematic=` on the instance): the same with MN2 (VQ1C, Tm, VQ2E) |
| `../bias/bias.sch` / `.sym` | the bias cell of each stage (BIAS1..3): degenerated mirror to `vb`, `es` (Re1 bypassed by Ce), the CB divider to `vcas` |
| `net6.sym`; `net6.sch`, `net6_mn4.sch`, `net6_mn5.sch` | the sixth-order network (Fig. 2): one symbol, one schematic per network (MN3, MN4, MN5) |
| `ground.sym` | the ground glyph of a cell's own `gnd` net (a local label; below) |
| `tb_lna.sch` | the bench: 50 ohm S-parameter ports on our GSG pads, 2.0 V supply |
| `centre.toml` | what `python -m lumnet centre lna` may move, the corners and views, the aims |
| `hand.toml` | the hand analysis below as data (printed beside the simulation by `centre` and the datasheet) |
| `estimate_from_stage.toml`, `layout_estimate.toml` | the annotated view's layout estimate, predicted from the stage's extraction structure by structure (`python -m lumnet estimate lna` writes it) |

## The hierarchy

```
lna.sch   in -> MN1 [VCinc0 - Cin - VCinc1 -> a -> Tser] -> b1 -> CAS1 (MN2 inside) -> c1 -> MN3 -> b2 -> CAS2 -> c2
                          |                                          -> MN4 -> b3 -> CAS3 -> c3 -> MN5 -> out
                          Tsh -> vb1
          above: the vcc rail (Cvcc at its pin end) feeding BIAS1..3 and the vcc pins of MN3..5;
                 BIASk: vcas_k and es_k down to CASk, vb_k to Tsh's end (k=1) or to the vbn pin of the network
                 before stage k (MN3 -> vb2, MN4 -> vb3); MN5's vbn -> vbo, decoupled by Cvbo
          below: the ground glyphs of every cell, line and cap
```

Signal left to right on one line; each stage's bias cell sits above its cascode (one wire crossing per stage: vb
passes es). `es` is the far end of each stage's emitter line Te: Q1's DC emitter current returns through the bias
cell's Re1 (the mirror's degeneration), bypassed at RF by Ce. Every wire is a wire; the only labels are net names on
wires and the ground glyphs (tests/test_schematic_drawing.py holds every wire end on a pin or a wire).

**Ground inside cells.** Each cell's ground is its `gnd` pin; the glyph `ground.sym` is a plain local label on that
net. xschem's own `gnd.sym` is `global=true`: with `lab=gnd` in a cell it writes `.GLOBAL gnd` (checked), which
would make every cell's ground one global node instead of the pin it is given. Benches use `gnd.sym` (`lab=0`).

## How a reused cell carries per-instance sizes (what was tried, xschem 3.4.7, ngspice 45, KLayout 0.30.8)

The cascodes are equal in all three stages and so are the bias cells: one cell each with its sizes fixed, placed
three times. The three networks differ in all seven sizes. Three ways were tried on this LNA:

1. **`l=@tla` inside the cell, `tla=` on the instance: wrong sizes, no error.** xschem writes one `.subckt` per
   symbol and resolves `@tla` there from the symbol's *template* default, so every instance gets the default, in
   the simulation and the LVS netlist alike.
2. **Subcircuit parameters: `l={tla}` inside, `tla=@tla` in the symbol's format.** xschem writes
   `.subckt net6p c b vcc vbn gnd tla=100u ...` and `XMN3 c1 b2 vcc vb2 gnd net6p tla=106.8u ...` (the template's
   defaults must be on one line: written over several, xschem puts them on a line of their own after `.subckt`,
   which no SPICE reads). **ngspice simulates it exactly:** the LNA with the parametrised network and with the fixed
   cells gave the same S-parameters and supply current to the last digit (|dS| = 0 dB, Icc 19.2830 mA both).
   **But the LVS netlist keeps `l={tla}` and `w={cs}` unevaluated.** KLayout's SPICE reader, with the kit's own
   reader delegate, does evaluate them: it makes one circuit per parameter set, named
   `NET6P(CS=5.4U,TL1=94.2U,TL2=0.1513M,...)`. Not used, because
   - such a circuit name can never match a layout cell: the networks lose their hierarchical pairing and are
     compared only after flattening;
   - the kit reader's parameter scan (`/\b\w+\s*=\s*\S+\b/`) cuts `w={cs}` to `w={cs` (checked); the cmim still
     came out 5.4 x 5.4 um only because KLayout's expression parser tolerated the missing brace;
   - our own tools read sizes from netlists as numbers (the stage's layout generator takes its sizes from the
     netlist, the via-stack check its stacks): each would need a hierarchical SPICE expression evaluator.
3. **One symbol, one schematic per network (used).** `net6.sym` is one symbol; MN4 and MN5 name their schematics on
   the instance (`schematic=lna/net6_mn4.sch`, `schematic=lna/net6_mn5.sch`), MN3 takes the symbol's own
   `net6.sch`. xschem writes three subcircuits, `net6`, `net6_mn4`, `net6_mn5`, each with its sizes as numbers, in
   both netlists: the LVS netlist has no expression anywhere, and a layout that draws the three networks as three
   cells of those names lets LVS pair them cell by cell. Each network is a different cell in the layout too
   (different line lengths), so three subcircuits is what the silicon has.
   Two traps, both checked: do **not** put `schematic=` into `net6.sym` itself (xschem 3.4.7 then fills the
   instance-selected subcircuits with the symbol's schematic: `net6_mn4` named right, holding MN3's sizes); and
   every schematic must exist (a missing one gives an empty `.subckt` and only a log line). An instance placed
   without `schematic=` is MN3. The price: the topology is drawn three times; the test holds the three equal
   (same devices, terminals and pins; only the sizes differ).

The first stage's cascode differs from the other two (MN2 between its devices, its own Te): `cascode_mn2.sch` is the
same cell with the MN2 chain, placed as CAS1 with `schematic=lna/cascode_mn2.sch` on the instance (the same
treatment); the three bias cells are one cell, `circuits/bias/bias.sch`.

## Sizes (after `python -m lumnet centre lna`)

Cells: Q1 npn13G2 Nx=5 (CE), Q2 Nx=4 (CB) in every cascode; stage 1's MN2: Tm 12 um (w 6) between the stacks
VQ1C and VQ2E (counts estimated as the stage's collector and emitter stacks scaled by Nx), Te 65 um (w 10);
stages 2 and 3: Te 23.5 um. MN1: Cin 15.8 x 15.8 um (about 374 fF: a DC block that matches a little, with
less plate C to ground than a larger one), Tsh 116 um to vb1, Tser 4 um. The bias cell: circuits/bias/README.md
(Ic1 5.65 mA designed; Rref 2 x 18, Rer 2 x 3.45, Re1 20 x 1.5 um, Ce 15 x 15 um). Cvcc 20 um, Cvbo 12 um.
The networks (um; Cs is the cmim side; all lines w 6):

| network | Tla | Tl1 | Ts1 | Cs | Ts2 | Tl2 | Tlb |
|---|---|---|---|---|---|---|---|
| MN3 (`net6.sch`) | 109.5 | 82.5 | 11 | 8 | 29 | 144.5 | 28.5 |
| MN4 (`net6_mn4.sch`) | 109 | 108 | 61 | 6 | 4 | 174.5 | 26 |
| MN5 (`net6_mn5.sch`) | 88.5 | 61.5 | 18 | 5.2 | 22 | 197 | 89.5 |

Device count (flattened): 9 npn13G2 (6 in the cascodes, 3 in the bias cells), 21 rppd, 15 cap_cmim, 24 lines,
39 via stacks (tests/test_lna_schematic.py holds the table).

**The centring.** `python -m lumnet centre lna` (lumnet/centre.py, circuits/lna/centre.toml): Nelder-Mead over the
27 sizes above, its initial simplex's signs from a fixed seed, a budget counted in evaluations; each evaluation runs
.sp (2 GHz steps, 60-220 GHz) at typ, hbt_bcs and hbt_wcs on both views and the two planted .sp faults; the
objective is a soft minimum of every binding .sp row's margin divided by its aim (S21 2 dB, each band edge 10 GHz,
the width 20 GHz, NF 0.5 dB, S11 1 dB), less 10 x how far a planted fault falls short of missing a row; the NF row
is centred on the 9.5 dB the hand analysis proposes (centre.toml [target]); the annotated view's estimate is
predicted anew for every size set (`repredict`: a smaller cmim has less plate C). It prints the margins before and
after and, at the end, each stage's gain and NF beside the hand analysis (lumnet/friis.py, hand.toml). Rounds run:
700 evaluations without the NF row (-5.99 -> -0.86 aims: the band found on both views, NF lost: 10.1 dB at
hbt_wcs annotated), 731 with it (-1.17 -> -0.89), 57 on MN1 and MN2 alone (-0.84), then with the estimate
re-predicted and Cin free down to 5 um: 601 (-1.07 -> -0.32) and a restart, 267 (-> -0.30, converged). The worst
rows stay short of their aims and some of their limits (below).

## Sign-off (`python -m lumnet signoff lna`; build/signoff/lna.json, build/datasheet.md)

Views: `schematic` (the xschem netlist as drawn, in tb_lna.sch on our GSG pads) and `annotated` (the same plus
`layout_estimate.toml`, predicted from the stage's extraction structure by structure: per cascode 8.6 fF on the base,
8.8 on the emitter, 7.5 on Q1's collector/Q2's emitter, 4.9 on the collector; 15.1 fF on the input node a, 9.8 on
`in`; 1.3 fF per tee; Cs plates scaled by area). The `extracted` view needs the LNA's layout: every binding row of it
stands on the unmet list. Each row at 7 corners on both views, the fixed-seed 20-run Monte Carlo on both, each
stage's Friis figures at typ and hbt_wcs, the committed estimate against a fresh prediction, three planted faults.

Worst corner of each row (typ beside):

| row | limit | schematic: typ / worst (corner) | annotated: typ / worst (corner) |
|---|---|---|---|
| S21(140) | >= 18 dB | 23.39 / **17.51** (hbt_wcs) | 27.40 / 21.07 (hbt_wcs) |
| -3 dB band | >= 30 GHz over 125-155 | 102.3-172.1 / edges 108.8 (hbt_bcs), 165.5 (hbt_wcs) | 90.8-158.1 / upper edge **152.0** (hbt_wcs) |
| NF over 125-155 (.noise) | <= 8 dB | 6.96 / **8.77** (hbt_wcs) | 7.40 / **9.50** (hbt_wcs) |
| S11 over 125-155 | <= -10 dB | -11.61 / -10.39 (hbt_wcs) | -11.54 / -10.24 (hbt_bcs) |
| OP1dB(140) | >= -5 dBm | -0.57 / -1.53 (hbt_wcs) | 0.90 / -0.41 (hbt_wcs) |
| PDC | <= 60 mW | 36.7 / 39.7 (res_bcs) | the same |
| mu (1-300 GHz) | >= 1 | 1.01 at 1 GHz (every corner: 1/|S22| of the choke-fed output) | the same |
| Vce max | <= 1.6 V | 1.02 / 1.05 | the same |
| Ic per stage off 5.65 mA | <= 15 % | 0.2 / 8.1 % (res_bcs) | the same |
| MC (20 runs, seed 20261216) | | mirror sigma 3.48 / 3.62 / 3.48 %, PDC max 37.7 mW, mean + 3 sigma 38.1 mW, S21 min 22.4 dB, NF(140) max 6.86 dB | sigma the same, S21 min 26.4 dB, NF max 6.68 dB |
| stretch: fractional band, ripple, core area | 30 %, < 1 dB, 0.15 mm2 | 50.9 %, 1.7 dB (typ), 0.12 mm2 (floor plan) | 54.1 %, 1.7 dB |

Planted faults, each caught by the table at some corner: CAS2's Q1 at Nx=2 (ic2_dev 27.8 %: the mirror's output
device shrank; the band's lower edge at hbt_bcs), MN3's Cs at half area (S11 -9.7 dB at typ, S21 16.8 dB at
hbt_wcs), BIAS2's Rref at half value (ic2_dev 74 %). The moonshot (paper's silicon: S21 >= 23 dB, band 105-175 GHz,
NF <= 6.5 dB at the worst corner) is printed, not reached. The whole sign-off: 116-161 s on 8 cores, 163 s on 2
(`make benchmark`).

## The first milestone: not yet

The milestone is recorded in spec/lna.toml when every binding row is met on both views. Today four (row, view)
pairs miss, each on the unmet list with its figure: S21 at hbt_wcs (schematic, 0.5 dB short), the upper band edge at
hbt_wcs (annotated, 3 GHz), NF at hbt_wcs (both views; within the proposed 9.5 dB on the schematic, at it on the
annotated view). The two views sit 13-18 GHz apart (the estimate's C): one sizing has to cover 125-155 GHz on both,
which costs the slow corner its gain; the output match (S22 -3 to -6 dB, 1.8 dB of mismatch loss at hbt_wcs) is
where the next round should look.

**The NF revision the hand analysis proposes (8 -> 9.5 dB, the brief's 8 dB printed beside).** Friis at 155 GHz and
hbt_wcs, from each stage's noise parameters (lumnet/friis.py on the drawn LNA): the first cascode's NFmin is 7.0 dB
on the schematic and 7.7 dB with its layout's C; the pad and MN1 lose 0.36 dB; the second stage adds
(F2min - 1)/G1 = 0.8-0.95 with G1 at most 7 dB. With every network matched perfectly the LNA's NF at the band's top
at the slow corner is 8.0 dB (schematic) and 8.7 dB (annotated): the brief's 8 dB is the floor, not a limit a
30 GHz band can meet there. 9.5 dB leaves 0.8 dB for the match; at every other corner the design meets 8 dB. The
design today is 8.77 / 9.50 dB there.


## Hand analysis (before any sizing)

All device figures below are measured, not assumed: one cascode (Q1 npn13G2 Nx=5 common emitter, Q2 Nx=4 common
base, 2.0 V, CB base at 1.72 V) with ideal bias in a bench, its emitter grounded directly, no line and no via stack,
at 140 GHz (ngspice `.sp` with noise, kit `cornerHBT.lib`):

| corner | Icc (Ib 12 uA) | K | MAG (or MSG where K < 1) | NFmin (cascode) | C_out | C_in, R_in |
|---|---|---|---|---|---|---|
| hbt_typ | 6.7 mA | 1.40 | 19.4 dB | 4.88 dB | 10.5 fF | 39 fF, 44 ohm |
| hbt_wcs | 4.4 mA | 2.88 | 12.9 dB | 5.91 dB | 11.4 fF | 34 fF, 42 ohm |
| hbt_bcs | 10.3 mA | 0.48 | MSG 26.2 dB (potentially unstable: the emitter line Te is needed) | 4.09 dB | 9.5 fF | 45 fF, 46 ohm |

NFmin of the cascode is 1.5-2.3 dB above the single device's (kit facts: 3.0 dB typ, 3.6 dB wcs): the common-base
device's noise. MN2, between Q1's collector and Q2's emitter, is the paper's answer; in this process it moved the
band-worst NF by 0.03-0.1 dB (a line of 20-80 um, `build` experiments on the drawn LNA) and S21 by +0.3 dB; it is drawn
(cascode_mn2.sch: Q1's collector stack, the line Tm, Q2's emitter stack) and its length left to the centring.

**Gain.** A stage gives MAG less its networks' loss (our line: 1.0 dB/mm at 140 GHz, about 0.3 mm per network, plus
the via stacks and the mismatch a wide band costs) less the emitter degeneration that buys the input match and
stability: the signed-off stage measures 8.6 dB typ and 6.7 dB at hbt_wcs. Three stages: about 25 dB typ and
19-20 dB at hbt_wcs, against the brief's 18 dB. The slow corner sets the margin: about 1 dB.

**Noise (Friis, 140 GHz, hbt_wcs).** F1 = NFmin + the input network's loss = 5.9 + 0.6 = 6.5 dB (4.47); available
gain of stage 1 about 6.7 dB (4.68); F2 about 7.5 dB (5.62): (F2 - 1)/G1 = 0.99; the third stage adds
(F3 - 1)/(G1 G2) = 0.21. F = 5.67, NF = 7.5 dB at mid-band, and 0.3-0.6 dB more at the band edges where the input
network leaves the noise optimum: 7.8-8.1 dB against the brief's 8 dB. At typical: 5.5 dB first stage, 8.6 dB gain,
NF about 6.2 dB. The NF row at the slow HBT corner is the one this process and topology hold at its limit.

**Power.** Three stages at the stage's 7.5 mA: 45 mW, with the bias cells. Mean + 3 sigma: with today's mirror
(12 % one sigma) the core current can rise 36 %: 61 mW, over the 60 mW row. A mirror at 5 % (emitter degeneration)
gives 45 x 1.15 = 52 mW.

**Output P1dB.** The last stage compresses first: the stage's output P1dB is +2 to +3.5 dBm over the corners, so the
LNA's is about +2 dBm against the brief's -5 dBm: 7 dB of margin.

**The interstage networks (eqs. 1-6 of the paper).** C1 is the driving collector: C_out 10.5 fF plus its via stack,
the tee and the line ends, about 20 fF; C2 the next base: about 40 fF. With the poles at 125 and 170 GHz
(eq. 2: fp1/fp2 = sqrt((1 - k)/(1 + k)) = 0.735, k = 0.30) and w0 = 2 pi 145 GHz: Lt1 = 1/(w0^2 C1) = 60 pH,
Lt2 = Lt1 C1/C2 = 30 pH (eq. 2's tuning), LC = k sqrt(Lt1 Lt2) = 12.7 pH, LA = 47 pH, LB = 17 pH (eq. 1).
Split at zeta = 0.8: L1 = 28.6 pH, L2 = 22.9 pH. CS about 45-50 fF (a 5.5 um cmim), LS for an LS-CS resonance
near 178 GHz: 16 pH. On our line (w = 6 um: 0.374 pH/um, Heinrich model) that is LA 126 um, L1 76 um, LS 43 um,
L2 61 um, LB 46 um. The first numerical centring (the SPICE prototype this drawing came from) landed at LA 97-111 um, L1 78-94 um, LS 35-66 um,
LB 4-29 um: the hand values' order; L2 comes out 2.5 times longer (151-192 um) because it also feeds the next
stage's base bias and the next base is not the pure C2 of eq. 2 (its input has the emitter line's real part).
