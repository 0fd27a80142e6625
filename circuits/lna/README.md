# `lna`: the three-stage D-band cascode LNA (IHP SG13G2, 2.0 V), signed off at schematic level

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

<<RESULTS>>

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
