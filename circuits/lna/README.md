# `lna`: the three-stage D-band cascode LNA (IHP SG13G2, 2.0 V), at schematic level, first milestone recorded (issue 7)

The statement of work's block (use case 2; the LNA of Fig. 7 in the D-band LNA paper on sixth-order matching
networks, section III): three npn13G2 cascode stages, MN1 bringing the 50 ohm source
to the first device's noise optimum, MN2 between the first stage's common-emitter collector and its common-base
emitter, two sixth-order interstage networks (MN3, MN4) and a sixth-order output network (MN5) that absorbs the
output pad; each stage biased by an emitter-degenerated HBT mirror (circuits/bias: stage 1 at its noise current,
stages 2 and 3 nearer peak fT), every inductor our line, every
bias and supply node decoupled by a cmim, no ideal element. Drawn as xschem cells that every stage reuses; measured
by `python -m lumnet signoff lna` on two views at 7 corners with a 20-run Monte Carlo on each (issue 7). One binding
row misses: NF over the band at the slow HBT corner (below; on the unmet list, spec/unmet.toml).

| file | what |
|---|---|
| `lna.sch` / `lna.sym` | the block: pins `in`, `out`, `vcc`, `gnd` |
| `cascode.sch` / `.sym` | the cascode of stages 2 and 3: Q1 CE + Q2 CB, their via stacks, the emitter line Te to the pin `es` |
| `cascode_mn2.sch` | stage 1's cascode (instance CAS1, `schematic=` on the instance): the same with MN2 (VQ1C, Tm, VQ2E) |
| `../bias/bias.sch` / `.sym` | the bias cell of stage 1 (BIAS1): degenerated mirror to `vb`, `es` (Re1 bypassed by Ce), the CB divider to `vcas` |
| `../bias/bias_gain.sch` | the same cell sized for the gain stages (BIAS2, BIAS3; `schematic=` on the instance): 7.65 mA into a Q1 of Nx=4 |
| `net6.sym`; `net6.sch`, `net6_mn4.sch`, `net6_mn5.sch` | the sixth-order network (Fig. 2 of the D-band LNA paper on sixth-order matching networks, section II): one symbol, one schematic per network (MN3, MN4, MN5) |
| `ground.sym` | the ground glyph of a cell's own `gnd` net (a local label; below) |
| `tb_lna.sch` | the bench: 50 ohm S-parameter ports on our GSG pads, 2.0 V supply |
| `centre.toml` | what `python -m lumnet centre lna` may move, the corners and views, the aims |
| `hand.toml` | the hand analysis below as data (printed beside the simulation by `centre` and the datasheet) |
| `estimate_from_stage.toml`, `layout_estimate.toml` | the annotated view's layout estimate, predicted from the stage's extraction structure by structure (`python -m lumnet estimate lna` writes it) |
| `../stage/drawn/Q1_nx4.toml` | the stage drawn with Q1 at Nx=4, DRC clean, LVS matched and extracted (`python -m lumnet estimate stage --draw Q1:nx=4`): the cascode structure's C at the gain stages' Q1 (the map's `drawn` law) |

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
   cells gave the same S-parameters and supply current to the last digit (|dS| = 0 dB, Icc 19.2830 mA both: an
   earlier round, the LNA as first drawn at commit 2462c49; the comparison run was not recorded).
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

The first stage's cascode differs from the other two (MN2 between its devices, its own Te, Q1 at Nx=5 where the
gain stages have Nx=4, and Q1's emitter stack for that Nx): `cascode_mn2.sch` is the same cell with the MN2 chain,
placed as CAS1 with `schematic=lna/cascode_mn2.sch` on the instance (the same treatment). The bias cells: one
drawing, two sizings: BIAS1 takes the symbol's `circuits/bias/bias.sch`, BIAS2 and BIAS3 name
`schematic=bias/bias_gain.sch` (tests/test_lna_schematic.py holds the drawings equal but for their sizes).

## Sizes (after `python -m lumnet centre lna`)

Currents: the bias cells' design values (`python -m lumnet.bias [--cell bias_gain]` at commit ec5ff48 measures
5.645 and 7.665 mA in the bias bench); cmim capacitances by hand from the kit's cmim model at typical (1.5 fF/um2 of
area plus 0.04 fF/um of perimeter).

Cells: stage 1 (CAS1, `cascode_mn2.sch`): Q1 npn13G2 Nx=5 (CE) at 5.65 mA, the noise current (1.13 mA per
emitter), Q2 Nx=4 (CB); MN2: Tm 8 um (w 6) between the stacks VQ1C and VQ2E; Te 65 um (w 10). Stages 2 and 3
(`cascode.sch`): Q1 Nx=4 at 7.65 mA (1.9 mA per emitter, near the density of peak fT: the project's kit notes, 2.3-2.6 mA at
Vce 1 V), Q2 Nx=4, Q1's emitter stack as the stage's layout draws it at Nx=4 (45 vias per level, 5.95 x 0.94 um),
Te 27 um. MN1: Cin 12.7 x 12.7 um (244 fF: a DC block that matches a little, with little plate C to ground),
Tsh 112 um to vb1, Tser 4 um. The bias cells (circuits/bias/README.md): bias.sch (Ic1 5.65 mA: Rref 2 x 18,
Rer 2 x 3.45, Re1 20 x 1.5 um) for stage 1, bias_gain.sch (7.65 mA: Rref 2 x 10.2, Rer 2 x 3.0, Re1 19.6 x 1.5,
Rt 0.5 x 1.81 um: a larger degeneration drop for Q1 at Nx=4, vcas raised to keep its Vce) for stages 2 and 3; in both Ce 15 x 15 um, Cvb 16 x 16 um and Ccas 30 x 30 um (the CB base's decoupling, 1.35 pF:
below). Cvcc 20 um, Cvbo 12 um. The networks (um; Cs is the cmim side; all lines w 6):

| network | Tla | Tl1 | Ts1 | Cs | Ts2 | Tl2 | Tlb |
|---|---|---|---|---|---|---|---|
| MN3 (`net6.sch`) | 111 | 79 | 8 | 7.2 | 25 | 134 | 26 |
| MN4 (`net6_mn4.sch`) | 104 | 117 | 59 | 6.2 | 5 | 188 | 34 |
| MN5 (`net6_mn5.sch`) | 83 | 51 | 17 | 5.6 | 19 | 199 | 88 |

Device count (flattened): 9 npn13G2 (6 in the cascodes, 3 in the bias cells), 21 rppd, 15 cap_cmim, 24 lines,
39 via stacks (tests/test_lna_schematic.py holds the table).

**The centring.** `python -m lumnet centre lna` (lumnet/centre.py, circuits/lna/centre.toml) moves the 27 sizes
above, a budget counted in evaluations; each evaluation runs .sp (2 GHz steps, 60-220 GHz) at typ, hbt_bcs and
hbt_wcs on both views; every binding row's margin is divided by its aim (S21 2 dB,
each band edge 10 GHz, the width 20 GHz, the band's cover 1 dB of S21, NF 0.5 dB, S11 1 dB); the annotated view's estimate is predicted anew for
every size set (`repredict`: a smaller cmim has less plate C, a Q1 of Nx=4 less emitter C). Two methods:
Nelder-Mead on a soft minimum of the margins (a seeded initial simplex), and `method = "slp"` (used): linear
programmes on the worst margin itself in a trust region. Since issue 13 the optimiser knows no planted fault (the
rounds below, up to commit ec5ff48, kept the two planted .sp faults missing by 0.05 aims as constraints; a design is
never held weaker so that a fault gets caught, and centre.toml refuses a `faults` key now). It prints the margins before and after and each stage's gain and NF beside the hand analysis (lumnet/friis.py,
hand.toml). The rounds, in order: earlier rounds, each a `python -m lumnet centre lna` run whose output was not
kept; the figures are the ones recorded at the commit named, and the last round's sizes are today's:
- Nelder-Mead, the devices and bias of the first pass (every stage at 5.65 mA, Nx=5): 700 + 731 + 57 evaluations
  (commit 6e42514), then 601 + 267 with the estimate re-predicted (commit 23ab9d1): -0.30 aims, converged. The upper band edge of the
  annotated view and S21 of the schematic view at hbt_wcs trade against each other on a ridge: the simplex stalls
  there. The gains of the three stages summed to 19.9 dB at hbt_wcs, the hand analysis's 19-20 dB.
- The rounds below are those of commit 53ff4b5. The gain stages at 7.65 mA into Q1 at Nx=4 (`bias_gain.sch`; the
  estimate's `drawn` law for the smaller Q1):
  +0.8 dB at hbt_wcs before re-centring, but more diffusion C: Nelder-Mead 355 evaluations, -0.22 aims.
  Tried and dropped, each re-centred: Q2 at Nx=5 in the gain stages (+1.2 dB, the band 7 GHz lower: -0.30 after
  405 evaluations), MN5 first matched alone for S22 over 115-165 GHz (-4.7 dB against -2.1; the other networks
  then lost the band: -0.33), stage 1 at higher current or Nx=4 (+0.1-0.3 dB, NF +0.1 dB), the CB bias split
  moved by 40 mV (+0.2 dB, the band 1 GHz lower).
- The linear programmes on the same ridge: -0.22 -> -0.095 in 89 evaluations.
- The lever that mattered: Ccas, the CB base's decoupling, 12 -> 30 um (218 fF -> 1.35 pF; below): +1.2-1.6 dB at
  hbt_wcs for 1-2 GHz of band; Cvb 10 -> 16 um (the AC ground of Tsh and the interstage L2s: NF -0.1-0.2 dB).
  Re-centred by linear programmes: -3.2 (the old sizes with the new cmims) -> +0.12 aims in 203 evaluations.
- The gain stages' mirror spread 4.3 % (200 runs; 5.6-5.8 % at two of ten seeds): bias_gain's degeneration raised
  (circuits/bias/README.md), 3.3 %; the linear programmes from there: +0.03 -> +0.04 aims (61 evaluations, on the
  grid): today's sizes. MN3's halved Cs misses S21 by 0.22 dB (17.78 dB at hbt_wcs, `python -m lumnet signoff
  lna` at commit ec5ff48).
- Every round above scored the band by its edges' GHz alone: the row `band_cover` (the least S21 from 125 to
  155 GHz, on to the peak, above peak - 3 dB) did not exist, so none of them saw the dip at 131 GHz that the
  annotated view at hbt_bcs holds by 0.0055 dB. The centring scores it now (aim 1 dB): at today's sizes, not
  re-centred, it reads 0.01 aims there and 0.16 at hbt_wcs (`python -m lumnet centre lna --evals 1`, the 2 GHz
  sweep, at commit b93ba31; the worst margin of that run is NF's, -3.15 aims at hbt_wcs).

## Sign-off (`python -m lumnet signoff lna`; build/signoff/lna.json, build/datasheet.md)

Views: `schematic` (the xschem netlist as drawn, in tb_lna.sch on our GSG pads) and `annotated` (the same plus
`layout_estimate.toml`, written by `python -m lumnet estimate lna` and held equal to a fresh prediction by the
sign-off at commit ec5ff48; per net, predicted from the stage's extraction structure by structure: stage 1's cascode 8.6 fF on
the base, 8.8 on the emitter, 7.5 on Q1's collector/Q2's emitter (split by MN2: 4.0 + 3.5), 4.9 on the collector;
the gain stages' cascodes (Q1 at Nx=4: the stage drawn so) 8.5, 7.5, 6.6 and 4.9 fF; 5.7 fF on the input node a,
4.1 on `in` (Cin's plates, by area); 1.3 fF per tee; Cs plates scaled by area). The `extracted` view needs the LNA's layout: every binding row of it
stands on the unmet list. Each row at 7 corners on both views, the fixed-seed 20-run Monte Carlo on both, each
stage's Friis figures at typ and hbt_wcs, the committed estimate against a fresh prediction, three planted faults.

Worst corner of each row (typ beside), at the committed sizes. Figures: `python -m lumnet signoff lna` at commit
ec5ff48 (LUMNET_JOBS=2; its table, its views side by side and its MC lines; mu to four digits from its summary
build/signoff/lna.json); the limits are the specification's (spec/lna.toml; the binding rows are the statement of
work's, use case 2). Bold: the thinnest margins and the misses.

| row | limit | schematic: typ / worst (corner) | annotated: typ / worst (corner) |
|---|---|---|---|
| S21(140) | >= 18 dB | 24.09 / **18.20** (hbt_wcs) | 26.71 / 21.16 (hbt_wcs) |
| -3 dB band | >= 30 GHz over 125-155 | 99.5-176.1 / edges 106.2 (hbt_bcs), 167.5 (hbt_wcs) | 88.5-163.9 / edges 92.7 (hbt_bcs), **155.4** (hbt_wcs) |
| its cover of 125-155 GHz: least S21 there above peak - 3 dB | >= 0 dB | 2.43 / 1.73 (hbt_bcs) | 1.21 / **0.0055** (hbt_bcs: 30.97 dB at 131 GHz against a peak of 33.97 dB at 160 GHz) |
| NF over 125-155 (.noise) | <= 8 dB | 6.78 / **8.62** (hbt_wcs): **misses** | 7.44 / **9.58** (hbt_wcs): **misses** |
| S11 over 125-155 | <= -10 dB | -14.41 / -12.51 (hbt_wcs) | -10.96 / **-10.17** (hbt_bcs) |
| OP1dB(140) | >= -5 dBm | 0.01 / -1.07 (hbt_wcs) | 0.72 / -0.41 (hbt_wcs) |
| PDC | <= 60 mW | 45.5 / 49.1 (res_bcs) | the same |
| mu (1-300 GHz) | >= 1 | 1.005 at 1 GHz (every corner: 1/\|S22\| of the choke-fed output) | the same |
| Vce max | <= 1.6 V | 1.02 / 1.05 (hbt_wcs) | the same |
| Ic per stage off its design (5.65, 7.65, 7.65 mA) | <= 15 % | 0.2-0.4 / 7.8 % (res_bcs) | the same |
| MC (20 runs, seed 20261216) | | mirror sigma 3.48 / 3.53 / 3.37 %, PDC max 46.6 mW, mean + 3 sigma 47.2 mW, S21 min 23.1 dB, NF(140) max 6.47 dB | sigma the same, S21 min 25.3 dB, NF max 6.59 dB |
| stretch: fractional band, ripple, core area | 30 %, < 1 dB, 0.15 mm2 | 55.7 %, 0.6 dB (typ; 1.04 at hbt_bcs), 0.13 mm2 (floor plan) | 59.8 %, 1.8 dB |

Every binding row is met on both views at all 7 corners and in the Monte Carlo but one: NF over the band at hbt_wcs,
8.62 dB on the schematic view and 9.58 dB on the annotated view against 8 dB. Both stand on the unmet list
(spec/unmet.toml) with those values; every other corner meets 8 dB on both views (below). The Monte Carlo at ten
other seeds (`python -m lumnet mc lna --seeds 1,2,3,4,5,6,7,8,9,10` at commit ec5ff48, LUMNET_JOBS=2): mirror
sigma 2.5-3.5 / 2.9-4.2 / 1.7-4.4 %, PDC max 46.2-47.3 mW,
mean + 3 sigma 46.8-48.2 mW, S21 min 21.9-23.2 dB (annotated 24.4-25.7), NF(140) max 6.5-7.0 dB: it does not hang
on the seed. Of the rows met, the thin ones (bold) are, thinnest first: **the band's cover on the annotated view at
hbt_bcs, 0.0055 dB of S21** (S21 dips to 30.97 dB at 131 GHz, 0.0055 dB above the peak's 33.97 dB less 3 dB: a
dip 0.02 dB deeper over 128-135 GHz splits the band around the peak, its lower edge jumps from 92.7 to 133.1 GHz and
the band no longer covers 125-155 GHz; on a 10 MHz grid the margin is 0.0040 dB), the annotated view at hbt_wcs
(cover 0.16 dB, where the upper edge sits 0.4 GHz inside), the schematic S21 (0.2 dB) and the annotated S11 at the
fast corner (0.17 dB). The lower edge's 32 GHz below 125 GHz is no margin of the band's: the edge rows say where the
band around the peak ends, not how near it is to splitting, which the row `band_cover` measures (in dB of S21; the
figures of this paragraph's cover: `python -m lumnet signoff lna` at commit b93ba31, the design of commit ec5ff48,
unchanged, and the 10 MHz figure from a plain .ac over 120-170 GHz as tests/test_lna_independent.py runs it; the
other 13 view and corner pairs hold by 0.16 to 2.85 dB). The aims (S21
2 dB, band edges 10 GHz, the width 20 GHz, the cover 1 dB, NF 0.5 dB, S11 1 dB beyond each limit; the same runs'
margins) are met by the width and the lower band edges on both views, the schematic's cover (1.73 dB at its worst),
the annotated view's S21 (3.16 dB) and the schematic's S11 and upper edge; not by NF (it misses its limit at hbt_wcs
on both views), the schematic's S21, the annotated cover (0.0055 dB at hbt_bcs, 0.16 dB at hbt_wcs, 0.69-1.21 dB
elsewhere), the annotated upper edge and the annotated S11: layout must stay within the estimate's C for the table
to hold.

Planted faults (the same run), each caught by the table at some corner: CAS2's Q1 at Nx=2 (ic2_dev 21.3 %: the mirror's output
device shrank; S21 17.44 dB at hbt_wcs; the band's lower edge at hbt_bcs 125.3 GHz), MN3's Cs at half area (S21
17.78 dB at hbt_wcs), BIAS2's Rref at half value (ic2_dev 60 %, S21 16.5 dB at hbt_wcs). The moonshot (what the
D-band LNA paper on sixth-order matching networks measured in silicon, section IV: S21 >= 23 dB, band 105-175 GHz,
NF <= 6.5 dB at the worst corner) is printed, gating nothing: of its rows only the annotated view's lower band edge
reaches it (92.7 GHz at hbt_bcs). The whole sign-off took 129 s in that run (LUMNET_JOBS=2 on a machine shared with
other jobs: schematic view 64 s, annotated 51 s, faults 7 s); 40 s on 8 cores is an earlier run at commit 53ff4b5,
not recorded (`make benchmark` on 2 cores: the closing note of issue 7).

## The first milestone (recorded 2026-12-17 in spec/lna.toml)

Every binding row is confirmed, with the hand analysis behind it (spec/lna.toml [milestone.rows]). **No limit is
revised**: a limit never changes, and the NF row stands at the specification's 8 dB (statement of work, use case 2:
"NF from .noise of at most 8 dB across that band"). NF misses it at the slow HBT corner, hbt_wcs: 8.62 dB on the
schematic view and 9.58 dB on the annotated view (`python -m lumnet signoff lna` at commit ec5ff48), and it stands on
the unmet list (spec/unmet.toml) with those values. Every other corner meets 8 dB on both views. The redesign for
noise (the first stage, below) is the next piece of work. (Commit 53ff4b5 recorded this row as revised to 10 dB;
that revision is withdrawn.)

**Why NF misses at the slow corner, from hand analysis (Friis, each stage's noise parameters on the drawn LNA:
lumnet/friis.py).** At the band's top (155 GHz) at the slow HBT corner, with every stage at its own NFmin, the
input network's loss and the gains as they are. Figures: `friis.simulate` (lumnet/friis.py, the chain cut into
2-ports, 1 GHz steps) on each view's bench at hbt_wcs, run at commit ec5ff48 from Python (no command of its own:
`friis.at` at 125, 140 and 155 GHz, the floor = the Friis sum with each cascode's F at its NFmin):

| view, hbt_wcs | stage 1 NFmin at 125 / 140 / 155 GHz | input network | stage 2 NFmin at 155 | G1 at 155 | floor at 125 / 140 / 155 GHz |
|---|---|---|---|---|---|
| schematic | 5.79 / 6.39 / 7.01 dB | 0.44-0.31 dB | 7.28 dB | 6.0 dB | 6.74 / 7.44 / **8.32** dB |
| annotated | 6.14 / 6.86 / 7.60 dB | 0.43-0.31 dB | 7.69 dB | 6.2 dB | 6.94 / 7.79 / **8.87** dB |

(At typ, the same run: the floor is 6.5 / 6.9 dB at 155 GHz.) The specification's 8 dB is below the floor that
these stages as drawn set at the slow corner's band top: no input network reaches it with this first stage. A 30 GHz
band whose input must also hold S11 <= -10 dB cannot sit on Gamma_opt at every frequency: the drawn LNA pays
0.30 dB (schematic) and 0.71 dB (annotated) above the floor. The floor is the first stage's as drawn, not the
device's: stage 1's NFmin at 140 GHz and hbt_wcs is 6.39 dB in the LNA (schematic view), against 5.91 dB for the
bare cascode of the hand analysis below (ideal bias, emitter grounded, no line or via stack). Every corner but
hbt_wcs meets 8 dB on both views (worst 7.47 dB, annotated cap_bcs, `python -m lumnet signoff lna` at commit
ec5ff48), and so does the Monte Carlo's NF at 140 GHz (6.6 dB, the same run).

**Why S21 is confirmed (the output match, by hand).** The three stages' available gains sum to
21.1 dB at hbt_wcs on the schematic view (7.4 + 8.2 + 5.9 dB, less 0.35 dB for the input network: the Friis table
of `python -m lumnet signoff lna` at commit ec5ff48, 140 GHz); S21 is 18.2 dB (the same run): the output match
costs 2.9 dB there. Bode-Fano (hand analysis) says that is not the device's doing: the last cascode's output at
140 GHz is R 530 ohm || C 11.9 fF at hbt_wcs (745 ohm || 10.9 fF at typ; read from its Y22 with MN5 replaced by a
bench choke and DC block: a bench run at commit 53ff4b5, the design unchanged since, not recorded), and pi / (R C)
allows |Gamma| down to 0.27 (0.3 dB of mismatch) over a 60 GHz band. So
18 dB is reachable and stays; the sixth-order MN5 that also has to carry the band of both views is where the next
2 dB are (noticed, left for the re-centring that the LNA's layout will bring).

**The CB base's decoupling (the lever of the last round).** The common-base device's base returns to ground
through Ccas and its via stack: with Ccas 12 x 12 um (218 fF) that is -j5.2 ohm at 140 GHz in series with the
stack's 1.1 ohm and 1.3 pH (`python -m lumnet viastacks stage` at commit ec5ff48), an impedance in the base that the CB device's beta multiplies into its emitter: the
cascode's gain drops, most at the slow corner where beta is lowest (capacitances and reactances by hand from the
kit's cmim model). At 30 x 30 um (1.35 pF, -j0.8 ohm) the base is
grounded: +1.2-1.6 dB of S21 at hbt_wcs for 1-2 GHz of band (an earlier round, commit 53ff4b5, runs not recorded:
simulated on the schematic view at one set of network sizes, Ccas 12 / 18 / 25 um: 19.45 / 20.60 / 21.07 dB;
25 -> 32 um another +0.2 dB). mu over 1-300 GHz stays >= 1 (1.005 at every corner today, `python -m lumnet signoff
lna` at commit ec5ff48).

## Hand analysis (before any sizing)

Hand analysis, recorded before any sizing (commit 2462c49); circuits/lna/hand.toml holds its numbers as data.
The device figures in the table are measured, not assumed, in a one-cascode bench written for this analysis and not
kept in the repository (an earlier round, run not recorded): one cascode (Q1 npn13G2 Nx=5 common emitter, Q2 Nx=4 common
base, 2.0 V, CB base at 1.72 V) with ideal bias in a bench, its emitter grounded directly, no line and no via stack,
at 140 GHz (ngspice `.sp` with noise, kit `cornerHBT.lib`):

| corner | Icc (Ib 12 uA) | K | MAG (or MSG where K < 1) | NFmin (cascode) | C_out | C_in, R_in |
|---|---|---|---|---|---|---|
| hbt_typ | 6.7 mA | 1.40 | 19.4 dB | 4.88 dB | 10.5 fF | 39 fF, 44 ohm |
| hbt_wcs | 4.4 mA | 2.88 | 12.9 dB | 5.91 dB | 11.4 fF | 34 fF, 42 ohm |
| hbt_bcs | 10.3 mA | 0.48 | MSG 26.2 dB (potentially unstable: the emitter line Te is needed) | 4.09 dB | 9.5 fF | 45 fF, 46 ohm |

NFmin of the cascode is 1.5-2.3 dB above the single device's (the project's kit notes: 3.0 dB typ, 3.6 dB wcs): the
common-base device's noise. MN2, between Q1's collector and Q2's emitter, is the answer of the D-band LNA paper on
sixth-order matching networks (section III); in this process it moved the band-worst NF by 0.03-0.1 dB (a line of
20-80 um, experiments on the drawn LNA at commit 6e42514, runs not recorded) and S21 by +0.3 dB; it is drawn
(cascode_mn2.sch: Q1's collector stack, the line Tm, Q2's emitter stack) and its length left to the centring.

**Gain.** A stage gives MAG less its networks' loss (our line: 1.0 dB/mm at 140 GHz, about 0.3 mm per network, plus
the via stacks and the mismatch a wide band costs) less the emitter degeneration that buys the input match and
stability: the signed-off stage measures 8.6 dB typ and 6.7 dB at hbt_wcs (the stage's sign-off then; today 8.71 /
6.73 dB on its annotated view, `python -m lumnet signoff stage` at commit ec5ff48). Three stages: about 25 dB typ and
19-20 dB at hbt_wcs, against the specification's 18 dB. The slow corner sets the margin: about 1 dB.

**Noise (Friis, 140 GHz, hbt_wcs).** F1 = NFmin + the input network's loss = 5.9 + 0.6 = 6.5 dB (4.47); available
gain of stage 1 about 6.7 dB (4.68); F2 about 7.5 dB (5.62): (F2 - 1)/G1 = 0.99; the third stage adds
(F3 - 1)/(G1 G2) = 0.21. F = 5.67, NF = 7.5 dB at mid-band, and 0.3-0.6 dB more at the band edges where the input
network leaves the noise optimum: 7.8-8.1 dB against the specification's 8 dB. At typical: 5.5 dB first stage, 8.6 dB gain,
NF about 6.2 dB. The NF row at the slow HBT corner is the one this process and topology hold at its limit.

**Power.** Three stages at the stage's 7.5 mA: 45 mW, with the bias cells. Mean + 3 sigma: with the stage's mirror
of then (12 % one sigma) the core current can rise 36 %: 61 mW, over the 60 mW row. A mirror at 5 % (emitter degeneration)
gives 45 x 1.15 = 52 mW. (Today, with the degenerated mirrors: mean + 3 sigma 47.2 mW, `python -m lumnet signoff lna`
at commit ec5ff48.)

**Output P1dB.** The last stage compresses first: the stage's output P1dB is +2 to +3.5 dBm over the corners (its
sign-off then), so the LNA's is about +2 dBm against the specification's -5 dBm: 7 dB of margin.

**The interstage networks (the D-band LNA paper on sixth-order matching networks, section II, eqs. 1-6).** C1 is the driving collector: C_out 10.5 fF plus its via stack,
the tee and the line ends, about 20 fF; C2 the next base: about 40 fF. With the poles at 125 and 170 GHz
(eq. 2: fp1/fp2 = sqrt((1 - k)/(1 + k)) = 0.735, k = 0.30) and w0 = 2 pi 145 GHz: Lt1 = 1/(w0^2 C1) = 60 pH,
Lt2 = Lt1 C1/C2 = 30 pH (eq. 2's tuning), LC = k sqrt(Lt1 Lt2) = 12.7 pH, LA = 47 pH, LB = 17 pH (eq. 1).
Split at zeta = 0.8: L1 = 28.6 pH, L2 = 22.9 pH. CS about 45-50 fF (a 5.5 um cmim), LS for an LS-CS resonance
near 178 GHz: 16 pH. On our line (w = 6 um: 0.374 pH/um, Heinrich model, `python -m lumnet.cpw`) that is LA 126 um, L1 76 um, LS 43 um,
L2 61 um, LB 46 um. The first numerical centring (the SPICE prototype this drawing came from: an earlier round,
before commit 2462c49, run not recorded) landed at LA 97-111 um, L1 78-94 um, LS 35-66 um,
LB 4-29 um: the hand values' order; L2 comes out 2.5 times longer (151-192 um) because it also feeds the next
stage's base bias and the next base is not the pure C2 of eq. 2 (its input has the emitter line's real part).
