# layout/: our coplanar line primitive

`layout/tline.py` draws a grounded coplanar line (signal and grounds on TopMetal2, via walls down to a
slotted Metal1 plane) along a centreline with straight runs and 90-degree bends, into a `klayout.db` cell.

## Drawing a line

In any Python with `klayout.db` (`$PYTHON_EXE`, or `klayout -zz -r`):

```python
import klayout.db as db
from layout.tline import draw_line
from lumnet.cpw import CrossSection

layout = db.Layout(); layout.dbu = 0.001
top = layout.create_cell("tline_bend")
res = draw_line(top, [(0, 0), (120, 0), (120, 80)], CrossSection(w_um=6.0),
                stub_um=2.0, labels=("a", "b", "gnd"))
# res.start, res.end, res.start_dir, res.end_dir    end points and outward directions (um)
# res.length_um = 200, res.res_length_um = 196       full centreline / L that LVS extracts
# res.ground_outline                                 TopMetal2 ground strips (DPolygons) to join neighbours
# res.footprint                                      outline of the Metal1 plane (before its slots)
layout.write("build/x.gds")
```

Command line (same options as keyword arguments):

    $PYTHON_EXE layout/tline.py --out build/x.gds --cell tline_bend --points "0,0;120,0;120,80" --w 6 --labels a,b,gnd
    klayout -zz -r layout/tline.py -rd out=build/x.gds -rd points="0,0;120,0;120,80" -rd w=6

Input rules (a clear `LineError` otherwise; the CLI exits 2 with the message): points on the 5 nm grid;
horizontal/vertical runs only; no collinear or folding points; a run between two bends at least the
cross-section width (w + 2s + 2g) long, an end run at least half of it plus the stub; w, s, g and the stub
multiples of 0.01 um; w, g >= 2 um, s >= 2 um.

The schematic line for LVS is `R1 a b res_topmetal2 l=<res_length_um>u w=<w>u`. The stubs (default 2 um at each
end) are signal outside the marker: the line's electrical length is `res_length_um + 2*stub_um` when the
line is re-modelled from the extracted netlist. A line inside a block gets no labels (`labels=None`); stop
the marker before a tee (the stubs do this when lines meet at a tee).

## Layers

| what | layer | GDS |
|---|---|---|
| signal, ground strips | TopMetal2 | 134/0 |
| line marker (LVS `res_topmetal2`) | TopMetal2.res | 134/29 |
| pin labels | TopMetal2 text | 134/25 |
| optional pin boxes on the stubs (`pin_shapes=True`) | TopMetal2.pin | 134/2 |
| wall | TopVia2 133/0, TopMetal1 126/0, TopVia1 125/0, Metal5 67/0, Via4 66/0, Metal4 50/0, Via3 49/0, Metal3 30/0, Via2 29/0, Metal2 10/0, Via1 19/0 | |
| ground plane | Metal1 | 8/0 |

Layer numbers from `libs.tech/klayout/tech/sg13g2.map` and `lvs/rule_decks/layers_definitions.lvs`.

## Dimensions and the rules behind them (default `WallSpec`)

Cross-section from `lumnet.cpw.CrossSection` (w 4/6/10, s 8, g 12 um): total width 44-50 um.

- **Ground plane: Metal1, slotted.** A solid Metal1 plane under the whole cross-section fails
  **Slt.c.M1** (max. Metal1 width without a slit 30 um, `sg13g2_maximal.drc`; measured: 1 error on the
  200 um bent line). The plane therefore has two longitudinal slots, 1.0 um wide, under the ground strips:
  the central stripe covers signal and both gaps and reaches 1.0 um under each ground strip
  (w + 2s + 2 = 24 um for w = 6, 28 um for w = 10: < 30), the outer stripes (10 um) carry the walls.
  The slots run parallel to the return current and stay under the TopMetal2 ground, so the field under
  the signal and gaps sees a solid plane. Metal1 bridges (2 um long) cross each slot every 20 um on the
  straight runs to tie the central stripe to the walls; at bends the slots run round the corner (a bridge
  there would leave a 30 x 30 um solid corner). Slot width 1.0 um >= M1.f (0.6 um space next to metal wider
  than 10 um). Plain openings in Metal1 drawing, not the Metal1:slit layer (8/24), whose 20 um maximum
  length (Slt.b) would chop them up. Slt.i (slit density, density deck) is not run at block level.
- **Ground height for the model:** Metal1 top at 1.46 um, TopMetal2 bottom at 11.23 um
  (`tech/d25/sg13g2_beol.lyd25`): h = 9.77 um of oxide (er 4.1 in `parasitics/itf/sg13g2_typ.itf`),
  TopMetal2 3.0 um thick. The solid part of the plane spans w + 2s + 2 um.
- **Walls**, one per ground strip, centred on the outer Metal1 stripe (7 um from the ground strip's
  inner edge), continuous 3.0 um strips on Metal2..Metal5 and TopMetal1 (TM1.a 1.64):
  - TopVia2 0.9 x 0.9 (TV2.a), one row, pitch 2.0 (space 1.1 >= TV2.b 1.06); TopMetal1 enclosure 1.05,
    TopMetal2 >= 4.5 (TV2.c/d 0.5);
  - TopVia1 0.42 x 0.42 (TV1.a), two rows at +-0.42 um, pitch 1.0 (space 0.42/0.58 >= TV1.b 0.42);
    TopMetal1 enclosure 0.87 (TV1.d 0.42), Metal5 0.87 (TV1.c 0.1);
  - Via1..Via4 0.19 x 0.19 (V1.a, Vn.a), two rows at +-0.4 um, pitch 0.8 (space 0.61 >= 0.22); two rows
    keep the V*.b1 array rule (more than 3 x 3) out of play; enclosures about 1.0 (V*.c, V*.c1 0.05);
  - no via within 2.5 um (along the run) of a strip end or a bend corner.
  About 24 vias per um of line (4784 on the 200 um line): keep that in mind for RC extraction.
- **TopMetal2**: w, g >= 2.0 (TM2.a), s >= 2.0 (TM2.b); s = 8 also meets the recommended TM2.bR
  (5 um next to lines wider than 5 um over 50 um). Ground strips stay narrower than 30 um (Slt.c.TM2):
  when a block joins neighbouring grounds into one wide TopMetal2 area, leave openings there too.
- **Marker** 134/29: the signal body widened 0.5 um each side (it must not reach the ground strips);
  the 2 um stubs stay outside it. The kit extracts the centreline length (checked: 0 to 3 bends,
  L = drawn - 2 x stub exactly, W = w exactly).

## Sign-off of a line (lumnet/drc.py, lumnet/lvs.py, signoff/lumnet.lvs)

- `drc.run(gds, cell, mp=1)`: kit `run_drc.py`, full deck, `--no_density`; returns errors per rule.
- `lvs.run(gds, cell, spice)`: `klayout -b -r signoff/lumnet.lvs` with run_lvs.py's variables; the kit deck
  is included unchanged, our file wraps `compare` to give `res_topmetal2` a 1 % tolerance on L and W. A device
  drawn at another size leads the mismatches with what differs: `stage: device Q1: Nx 4 (layout) vs 5
  (schematic)`, `device Tla: L 95.15 (layout) vs 86.5 (schematic), +10.0 % (tolerance 1 %)`.
- `linerules.check(gds, cell, sidecar, lvs_L_um)`: our line and ground rules, beside the kit's DRC
  (lumnet/linerules.py: LN.marker one marker piece per line, LN.xsection the model's gap and ground strips and
  no metal between the signal and the Metal1 plane,
  LN.walls wall vias at their pitch at every level and the Metal1 plane, LN.length the marker's length = the
  sidecar's L = LVS's L = the signal drawn between the stubs, LN.nofill nofill markers over the block). The
  stage's sign-off fails on a violation.

## Planted faults are not drawn here

The generators (`tline.py`, `pad.py`, `stage.py`) have no fault option: they draw the design as it should be, and
the stage's net overlap check is always on. Every planted fault is a file under `faults/<block>/` (faults/README.md)
that `lumnet/faults.py` applies to a copy: a patch to a copy of a generator (drawn in the fault's own run folder
with `lumnet.layout.build(..., generators=<copy>/layout)`) or a klayout.db script that edits a copy of the drawn
GDS. The line and pad test suites use the same files (faults/tline/, faults/pad/).

## Run times measured (8-core machine, others running)

| step | time |
|---|---|
| draw the 200 um bent line (4784 vias), write GDS | 0.5 s |
| DRC full deck --no_density, --mp 1, 200 um bent line | 31-38 s |
| same, --mp 2 (every table becomes its own klayout process) | 126 s: use --mp 1 on a line |
| DRC table topmetal2 only (fault test) | 6-7 s |
| DRC full deck, 12 lines (w 4/6/10, 0-3 bends, 3.8 mm of line) | 69 s, clean |
| LVS (signoff/lumnet.lvs, deep) on the 200 um line | 8-10 s |
| tests/test_tline_layout.py (11 tests) | 95 s |

## The stage (layout/stage.py)

Drawn from the stage's simulation netlist (sizes and topology; any other topology is refused with file and line),
run by `lumnet.layout.build` as `klayout -zz -r layout/stage.py -rd netlist=... -rd out=... -rd sidecar=...`.
The sidecar JSON records each line's nets in drawing order with its end points (`ends_um[i]` sits on `nets[i]`),
which the extraction uses to name the line ends, and each via stack it draws (`stacks`: name, net, bottom and top
metal, via count and array bounding box per level, metal box per layer, the device pin it reaches (kit pin names:
npn13G2 C/B/E, cmim c0 top plate / c1 bottom plate, rppd P/M) and what its top meets), from which
lumnet/viastack.py takes the stacks the schematic must carry and puts them into the extracted netlist
(circuits/viastack/README.md). Via instances in the netlist are read as shorts (as LVS reads them); recording
draws nothing (GDS unchanged, XOR-checked). Nofill markers (datatype 23 on Activ, GatPoly, Metal1-5, TopMetal1-2)
cover the block, so that chip-level fill stays out of the lines (LN.nofill). Planted layout faults (faults/stage/,
none of them drawn by this generator): cs_half_drawn, choke_cut, tm2_space, short, q1_nx_drawn (for the kit's DRC or
LVS), q1e_thin (for the extracted view) and gap_narrow, wall_cut, marker_split, ts2_wall_cut, ts2_gap_narrow,
tlb_wall_in (for our line rules; the unmet list holds any that its check does not catch yet). Rules learned on
the way to a clean kit DRC:

- **Ground vias** from several sources (walls of lines that meet, cap skirts, stacks into the ground) are placed as
  squares no closer than the via space to each other (`spread`), fixed stacks first, and kept only where both
  metals enclose them (`enclosed`): merging overlapping arrays gave non-square vias (V*.a, TV1.a) and sizing a
  via array up and down filled its gaps.
- **TopMetal2 pads** at the HBT stacks and the Cs island are at least 2.0 um wide (TM2.a).
- **No top-cell Metal5 over a MIM**: the cmim PCell's bottom plate is the only Metal5 there (kpex's LVS drops
  a cmim over two Metal5 shapes); cap skirts overlap the plate's rim by 0.3 um.
- **Walls meet fixed ground**: a wall is kept under the TopMetal2 ground and also within 2 x min width of a fixed
  ground stack, so the two merge instead of touching at a sliver (TM1.a); ground-to-ground gaps under the min space
  are closed and slivers under the min width dropped, twice, never cutting fixed ground.
- **Openings (Slt.c)**: a grid of openings in every ground metal wider than 30 um, then one opening per spot the
  grid missed, at the nearest allowed corner.
- **HBT stacks** at b1 and c2 are as wide as their line, not as the device's strips, and start clear of the
  emitter plates: their plates are parasitic C on the most sensitive nodes (see circuits/stage/README.md).

## Our line rules (lumnet/linerules.py): each term, its limit and why

`linerules.check(gds, cell, sidecar, lvs_L_um)` holds every line of the sidecar to the line model over its **whole
body** (the centreline between its stubs), short lines included (the stage's Tser 9, Ts1 13, Ts2 16.5, Tlb 4.5 um),
on each side of the signal (left / right of the direction of travel):

- **LN.xsection** signal TopMetal2 over the W band; gap free of TopMetal2 from the signal edge to s = 8 um, both
  edges to **0.04 um** (a gap 0.04 um off on both sides moves Z0 by 0.16-0.18 % at 140 GHz, less than LVS's 1 % on W
  moves it, 0.21-0.34 %); ground strip TopMetal2 from the gap edge out to g - 2 um (the outer **2 um** may be missing:
  a shared strip, g 12 -> 10 um moves Z0 by 0.23-0.28 %); no metal (Metal2 .. Metal5, MIM, TopMetal1) between the
  signal's TopMetal2 and the Metal1 plane, from the centreline out to the walls' inner faces less **0.5 um**
  (W/2 + s + 5 um): the model has the plane 9.73 um below the signal and nothing in between, and the extracted view
  re-models the line from its L and W without seeing such metal. A TopMetal1 plate 2.8 um under a w = 6 um line
  raises C' from 0.101 to 0.156 fF/um (lumnet.cpw's closed form with the plane at 2.8 um: lumnet/linerules.py
  says how it was run).
- **LN.walls** at every level (TopVia2, TopVia1, Via4 .. Via1), both walls: no via-free stretch longer than
  **2.5 pitches** centre to centre (5.0 / 2.5 / 2.0 um: one via position missing passes, two in a row fail),
  counting only the vias within **0.5 um** of the level's drawn rows (7 um behind the gap edge; -+0.4 at Via1..4,
  -+0.42 at TopVia1); no via nearer the signal than 0.5 um inside the inner row (none under the gap). The model takes
  the walls' inner faces 5.5 um behind the gap edge, where their energy is exp(-2 pi 5.5/9.73) = 0.03 of the
  parallel-plate region's share; 0.5 um nearer raises it 1.38 times (1 um: 1.9). A wall moved inwards by more than
  0.5 um fails at every level; outwards a level fails once none of its vias is within 0.5 um of a drawn row (past
  0.5 um at TopVia2, 1.3 / 1.34 um at the two-row levels), before the wall leaves the 10 um of ground that is always
  there (1.5 um). The Metal1 plane under the cross-section has no opening larger than the 1 um slot besides the
  lines' own slots.
- **LN.marker** one 134/29 piece per line, in the W + 1 um band, covering the body (all but 0.01 um).
- **LN.length** marker length = L_um (= LVS's L when given) = the signal drawn between the stubs, to **0.01 um**
  (two 5 nm grid steps).
- **LN.nofill** nofill (datatype 23 on the nine filled layers) over the block's bounding box, no tolerance.

Left out of the ground and wall terms only (never the signal, gap or marker): where another line's signal and gaps
(its W + 2s band) cross our cross-section within 10.5 um (s + the wall's 2.5 um end margin) of our marker end (a tee),
our walls 2.5 um further; and a zone that the layout declares at a line end (`end_zones_um`, `end_zone_why`: a pad
at the end; at most W/2 + s + g). Each is printed as a note; `Result.coverage` gives the um checked per line, side and
term. A side left out over the whole body, or declared zones covering the body, is a violation ("cannot be
checked"), and the rules refuse to run (LineRulesError, CLI exit 2, naming the file and line) on an empty set of
lines, a sidecar without lines or with a line they cannot read, a missing GDS, cell or layer they read. Planted cases:
tests/cases/linerules_cases.py (edits of a clean `draw_line` copy), tests/test_linerules_edges.py and
tests/test_linerules.py.
