# circuits/pad: our ground-signal-ground probe pad on TopMetal2

The D-band LNA paper on sixth-order matching networks measures its LNA on its GSG pads (section IV), the
calibration's reference plane at the probe tips: what it reports includes the pads, and its output network "embeds
the GSG output pad parasitic capacitance" (section III). This is the pad the course measures at: drawn, DRC-clean,
modelled from the kit stack, placed at input and output of a bench.

Figures: the model's from `python -m lumnet.pad` at commit ec5ff48 (what it prints), or from the same model
(lumnet/pad.py `PadModel`) evaluated from Python at that commit where a paragraph says so; plate capacitances and
ratios in the text by hand from the geometry and the ITF; the DRC run as named below.

| file | what |
|---|---|
| `lumnet/pad.py` | THE one definition: `PadGeometry` (every dimension, checked against the kit rules), THE model `PadModel`, the second closed form `sakurai_tamaru_f`, the bound `parallel_plate_f` |
| `pad.lib` | SPICE `.subckt gsg_pad p c g x=15u`. **Generated**: `python -m lumnet.pad` (also prints the numbers below) |
| `gsg.sym` | xschem symbol: pins `p` (probe contact), `c` (chip side), `g` (ground pads and shield); attribute `x`; includes `pad.lib` itself (`spice_sym_def`); `lvs_ignore=open` |
| `../../layout/pad.py` | the drawn pad (klayout.db), from the same `PadGeometry` |
| `../../tests/test_pad.py` | bounds, second closed form, planted faults, pi vs distributed, ngspice, xschem (both modes), drawn = model, kit DRC and two planted DRC faults |
| `../../tests/cases/pad_bench.sch`, `pad_cell.sch`, `pad_cell_wired.sch` | a two-port bench; a cell with the pad before a line (LVS mode); the same with a net on `p` (refused) |

## Geometry, and why (um; `PadGeometry()` defaults)

The probe comes from -x; the chip-side edge of all three pads is x = 0; the signal pad is centred on y = 0, the
ground pads at y = +-pitch.

| what | value | why |
|---|---|---|
| pitch | 50 | D-band (110-170 GHz) GSG probes come in 50-150 um pitch; 50 um gives the smallest pads and the shortest ground loop through the probe, and sets the openings' centres |
| passivation opening (Passiv 9/0), all three pads | 30 (across) x 40 (along) | 30 um is the kit's recommended minimum pad opening (Pad.aR, part of the full deck this project must pass); a probe tip contact is ~10-15 um wide, the 40 um length leaves room for landing and skate. Openings 20 um apart (Pad.bR >= 8.4) |
| TopMetal2 beyond the opening (`encl`) | 2.1 | Pas.c: TopMetal2 enclosure of Passiv >= 2.1 |
| signal pad, TopMetal2 = dfpad 41/0 | 34.2 x 44.2 | opening + 2 x 2.1. As small as the rules allow: C is roughly proportional to its area and perimeter |
| ground pads, TopMetal2 = dfpad | 37.1 x 44.2 | a 5 um rim on the signal side (the via wall sits there, outside the opening: Pad.kR forbids TopVia2 under the opening), 30 opening, 2.1 |
| gap signal to ground pad | 12.9 | follows from the pitch, the openings and the rim |
| shield | Metal1 8/0, one plane under all three pads, 8 beyond them | below |
| walls | under each ground pad's rim, 0.5 from its edge and 0.5 from its opening: strips Metal2..TopMetal1 4 um wide, vias as our line's walls (Via1..Via4 0.19 in 2 rows, pitch 0.8; TopVia1 0.42 in 2 rows, pitch 1.0; TopVia2 0.9, pitch 2.0), 2.5 clear of the ends: 1000 vias | they tie the ground pads to the shield right beside the gap, so the shield's charge (the plate part, 55 % of C) returns to the probe's ground tips over 1-5 um of parallel plate instead of across a whole ground pad (walls on the far side: ~5 pH more, a parallel-plate estimate) |
| probe contact line (`contact_um`, SPICE `x`) | 15 into the opening (17.1 from the pad's probe-side edge, 27.1 from the chip edge) | where the tips sit after landing and skating; it only moves C between the two ends of the pi and shortens or lengthens the series section (below) |

**The shield.** A Metal1 plane under the pads, the same plane our lines stand on. Without it the pad's field
would end in the lossy p-substrate through ~11 um of oxide: a lossy, noisy capacitance at the input of an LNA
that the ITF cannot give (the kit has no substrate model for it). Metal1 is the lowest metal, so the plate
capacitance through the 9.73 um of oxide (TopMetal2 bottom to Metal1 top) is the smallest the stack offers
(5.64 fF; a TopMetal1 shield 2.8 um below would give 19.6 fF of plate alone, by hand). The plane is solid: the dfpad
marks the pads, and the kit exempts metal under a dfpad from the slit rule Slt.c (30 um max.); outside the
pads only the 12.9 um gaps and the 8 um margin remain, narrower than 30. The margin is 8 um because Pad.fR
(recommended, in the full deck) wants every metal that leaves a pad to run >= 7 um.

**dfpad.** Drawn on all three pads (= their TopMetal2): it makes the kit check them as pads (Pad.aR, Pad.bR,
Pad.fR, Pad.gR, Pad.jR, Pad.kR, Pad.i; all pass) and exempts the solid shield from Slt.c.

**Joining a line** (the block's layout, not this primitive): the line's signal starts at the signal pad's
chip-side edge (x = 0); its ground strips must be brought to the ground pads (their inner edges sit at
y = +-30, a w = 6 line's grounds at +-11..+-23): the transition is the block's and is not in this model. Pad.fR:
the signal and grounds leaving a dfpad must run straight for >= 7 um; the shield already reaches 8 um beyond.

## THE model (`PadModel`; pad.lib is generated from it)

Everything about the stack comes from the kit ITF (`lumnet.cpw.Stack.from_itf`: h = 9.73 um Metal1 top to
TopMetal2 bottom, eps_lo = 4.1 (the oxides in series), t = 3 um, eps_gap = 4.1 beside TopMetal2, 0.4 um nitride
ER 6.6 above, RPSQ). Nothing is retyped.

1. **The pad section is a line.** Across x the three pads over the shield are exactly a grounded coplanar line
   with conductor backing: strip w = 34.2 (the signal pad), gaps s = 12.9, grounds g = 37.1 (the ground pads,
   tied to the shield next to the gap by the walls), backing h = 9.73. Its capacitance per length is THE line
   model of circuits/tline (lumnet/cpw.py `LineModel`; README there): the partial-capacitance split with
   magnetic walls in the slot apertures (R. N. Simons, *Coplanar Waveguide Circuits, Components and Systems*,
   Wiley 2001, ch. 2), the conductor-backed lower region by the tanh mapping and the finite grounds above
   (G. Ghione, C. Naldi, IEEE MTT-35(3), 1987), the strip thickness by W. Heinrich, IEEE MTT-41(1), 1993,
   eq. (1), App. A.2 (2 dF(t/2) in the gap oxide). It splits into
   - **the plane part** `2 eps0 eps_lo q_lo`: the **parallel plate** `eps0 eps_lo w/h` through the ITF's
     oxides plus the fringe of the pad's lower edges onto the shield;
   - **the coupling to the side ground pads** `2 eps0 (eps_up q_up + eps_gap q_t)`: the upper half space (the
     nitride slab reduced by partial capacitances, eps_up = 1.21) and the slot between the sidewalls.
   `C' = 0.1967 fF/um` (Z0 = 31.2 ohm, eps_eff = 3.39 quasi-static; eps_up and the factors 0.81 q, 0.27 q below
   from the same model evaluated from Python at commit ec5ff48).
2. **The two open ends** (probe side and chip side; no ground pad in front of them): each `C'_ms dl`, with the
   microstrip open-end extension of **E. Hammerstad, "Equations for microstrip circuit design", Proc. 5th
   European Microwave Conf., 1975, pp. 268-272**:
   `dl = 0.412 h (eps_e + 0.3)(u + 0.264) / ((eps_e - 0.258)(u + 0.8))`, u = w/h,
   on the quasi-static microstrip of **E. Hammerstad, O. Jensen, "Accurate models for microstrip computer-aided
   design", IEEE MTT-S Digest 1980, pp. 407-409** (thickness correction included; eps_r = eps_lo, air above):
   eps_e = 3.18, C'_ms = 0.1797 fF/um, dl = 4.18 um (0.43 h), **0.751 fF per end**. Our implementation equals
   scikit-rf's `MLine` quasi-static Hammerstad-Jensen to 1e-9 (tested).
3. **C(pad) = C' * 44.2 um + 2 C_end.**
4. **Series L and R** of the section in front of the contact: `L' = L_ext + L_int` (L_ext = 1/(c0^2 C'_vac) of the
   same closed form, L_int and R by Wheeler's rule as the line model does), at 140 GHz: L' = 0.1970 pH/um
   (L_ext 0.1917), R' = 4.68 ohm/mm (skin depth 0.24 um in 3 um of TopMetal2; DC 0.47 ohm/mm; L_ext and the DC R' from the model evaluated
   from Python at commit ec5ff48).
5. **The pi** (pad.lib), for the contact `x` into the opening (behind = 2.1 + x, front = 44.2 - 2.1 - x):
   - at p: the open stub behind the contact, `Cb = C' behind + C_end` through `Lb = L' behind / 3` (its input
     admittance j w C (1 + (beta l)^2/3) to second order), and `Cp = C' front / 2`;
   - p to c: `Rs = R' front`, `Ls = L' front`;
   - at c: `Cc = C' front / 2 + C_end`.

**Is L significant at 140 GHz?** Yes: Ls = 5.34 pH is 4.7 ohm at 140 GHz, 9 % of 50 ohm, next to the pad's
111 ohm of capacitive reactance; the pad as a shunt C alone is 0.049 off in S at 140 GHz (0.07 at 200 GHz),
where the pi is within 0.0015 at 140 GHz and 0.0045 at 200 GHz of the distributed section, the contact
anywhere in the opening (the model evaluated from Python at commit ec5ff48: 0.049 / 0.072 for the shunt C, 0.0014 /
0.0043 for the pi at its worst contact; tests/test_pad.py holds the shunt C more than 0.04 off at 140 GHz, the pi
within 0.005 over 100-200 GHz at contacts 0, 15 and 40 um, and Ls, R within 0.05 pH and 0.005 ohm). Its size is that of the via stacks the stage already carries (2-5 pH). **R** = 0.127 ohm is not
significant (0.25 % of 50 ohm; 0.011 dB of noise figure at the input, by hand); it is kept because it costs nothing
and carries its own thermal noise in ngspice's noise analysis. **Dielectric loss** is left out: with the
assumed tan_d = 2e-3 of the line model, G/(w C) = 0.0019.

## Numbers (kit typical ITF; `python -m lumnet.pad` at commit ec5ff48)

| part | fF |
|---|---|
| parallel plate eps_lo A/h (A = 34.2 x 44.2 um) | 5.640 |
| lower-edge fringe onto the shield | 1.432 |
| coupling to the side ground pads (upper half space 0.81 q, slot 0.27 q) | 1.620 |
| two open ends (Hammerstad dl = 4.18 um each) | 1.503 |
| **C(pad), signal to ground** | **10.195** |

| pi element, default contact x = 15u | value |
|---|---|
| Cb (stub behind the contact, 17.1 um, and the probe-side end) via Lb | 4.114 fF via 1.123 pH |
| Cp | 2.665 fF |
| Rs, Ls (27.1 um to the chip edge) | 0.1269 ohm, 5.339 pH |
| Cc (half the section and the chip-side end) | 3.416 fF |

The contact line moves only the split: x = 5u gives Ls = 7.31 pH, x = 25u 3.37 pH (0.197 pH per um); C(pad) does
not change. The pad alone between two 50 ohm ports: S11 = -17.3 / -15.2 / -13.7 dB and S21 = -0.09 / -0.14 /
-0.20 dB, -12 / -15 / -19 degrees at 110 / 140 / 170 GHz (the pi of `PadModel` evaluated from Python at commit
ec5ff48).

## The second closed form and the bounds (tested)

Figures: `python -m lumnet.pad` at commit ec5ff48; the planted cases and the air case from the same model evaluated
from Python there, as tests/test_pad.py computes them.

- **Strict lower bound: the parallel plate, 5.640 fF.** C only rises with the permittivity anywhere; with the
  dielectric outside the column under the pad set to zero the column is exactly a plate capacitor of the ITF's
  oxides in series. THE model is 1.81 times it (tested within 0.02).
- **The second, independent closed form: T. Sakurai, K. Tamaru, "Simple formulas for two- and three-dimensional
  capacitances", IEEE Trans. Electron Devices ED-30(2), 1983, pp. 183-185.** A line over a plane
  `C' = eps (1.15 w/h + 2.80 (t/h)^0.222)`, two neighbouring lines `C21' = eps (0.03 w/h + 0.83 t/h -
  0.07 (t/h)^0.222)(s/h)^-1.34`, fitted to numerical solutions in one homogeneous dielectric. For the pad: area
  `1.15 A/h`, fringe `1.40 (t/h)^0.222` per um of perimeter (the line's 2.80 is two edges), coupling C21' along
  the two edges facing the ground pads; in oxide (eps_lo everywhere): 6.486 + 6.137 + 0.676 = **13.299 fF**.
  Here w/h = 3.51, t/h = 0.308 (at the low end of the fitted range, t/h >= 0.3), s/h = 1.33.
- **Upper estimate:** that same Sakurai-Tamaru number counts the air over the opening as oxide and the isolated
  pad's fringe on all four edges as well as the coupling: THE model's 10.195 fF lies below it.
- **Like for like:** THE model with every dielectric eps_lo (ends too) gives 12.379 fF, **-6.9 %** from
  Sakurai-Tamaru. **Accepted: 0..-15 %, with its sign.** Why below: Sakurai-Tamaru's ground term is the isolated
  line's, fringe on every edge down to the plane, and the coupling is added on top; with ground pads 1.3 h
  beside the pad they take over part of that fringe, which THE model's conformal map (the ground complete from
  the gap edge outwards) accounts for once. Tight enough: the section's C' doubled (+72 %), the two ends left
  out (-21 %) or the plate alone (-58 %) fall outside (tested), and each edge of the band has its just-inside and
  just-past case (the test holds -6.9 % within 0.5 %).
- **Air or nitride above:** the ITF puts 0.4 um of nitride over everything; the opening etches it over the pad's
  middle. THE model keeps the ITF (the upper-half-space field sits at the gaps and the rims, where the nitride
  is); air over the whole pad instead gives -1.3 % (tested within 0.3 %).

## SPICE and the symbol

    C {pad/gsg.sym} x y 0 0 {name=P1 x=15u}        ->  XP1 p1 in 0 gsg_pad x=15u    (+ .include .../pad.lib, once)

- `x` (with unit) is the contact line from the opening's probe-side edge, 0u..40u. Outside that range the element
  values become 1/0 and ngspice stops with `Error on line ...: unknown parameter` (lumnet.ngspice raises SimError).
- A node on which only pads hang has no DC path (ngspice: singular matrix): in a bench, p sits on a port.
- Checked: ngspice .ac gives C(pad) back at 1 GHz (c open) to 1e-4, and R and L at 140 GHz (c shorted) to 1e-4;
  the bench `tests/cases/pad_bench.sch` simulates to the Python pi's S within 1e-4.

**Use in a bench** (the table measured at the pads, as the D-band LNA paper on sixth-order matching networks measures, section IV): port 1 on `p` of an input pad, the
pad's `c` on the block's input; the block's output on `c` of an output pad (mirrored), port 2 on its `p`. The
ground pin `g` on the bench ground (the probe's ground tips are the ports' reference).

**LVS: `lvs_ignore=open`** (xschem with `set lvs_ignore 1`, as `lumnet.xschem.lvs_netlist` runs it, leaves the
pad out). Why: the pad is metal, the kit extracts no device from it; its signal plate is part of the net on `c`,
its ground pads of the net on `g`. `lvs_ignore=short` (via.sym's choice) is wrong for a three-pin symbol: xschem
joins *all* pins of an ignored instance (checked: p, c and g become one net). A `res_topmetal2` marker over the
signal plate (as our lines have) would make LVS check the pad's size, but it would also put a device into every
layout that draws the pad, which the block schematics (pads in the bench) do not have. So: in a schematic that
goes to LVS, the block's pin sits on `c`'s net and `p` stays unconnected; xschem's LVS netlisting stops with
`Error: undriven node: <net>` on a net wired to `p` (tested, `pad_cell_wired.sch`). In simulation an open `p` is
the pad with no probe on it.

**Extraction:** a layout that draws the pads hands their metal to the extraction (kpex) as capacitance on the
block's pin nets; a bench that also places `gsg_pad` on those pins then counts the pad twice. Whoever signs off a
block with pads drawn must use one or the other.

## Layout (layout/pad.py) and DRC

    $PYTHON_EXE layout/pad.py --out build/pad.gds [--cell gsg_pad] [--labels sig,gnd] [--pitch 50] [--contact 15]

Layers: TopMetal2 134/0, dfpad 41/0, Passiv 9/0, Metal1 8/0, walls Metal2..TopMetal1 and Via1..TopVia2 (numbers
as layout/tline.py), optional labels TopMetal2 text 134/25. The command line reads its GDS back and prints every
layer's shapes; tests/test_pad.py holds them equal to `PadGeometry.boxes()` and to the cross-section the model
computes. Kit DRC (full deck, recommended rules on, `--no_density`): **0 errors, 862 rules, 14 s** (lumnet.drc.run
on `layout/pad.py --labels sig,gnd`, as tests/test_pad.py draws it, at commit ec5ff48: 13.6 s). Planted:
a TopVia2 under the signal opening -> Pad.kR; the shield 6.5 um beyond the pads -> Pad.fR_M1 (both caught,
tested). `PadGeometry.check()` refuses, naming the rule: opening < 30 (Pad.aR), enclosure < 2.1 (Pas.c), openings
< 8.4 apart (Pad.bR), gap < 2 (TM2.b), shield margin < 7 (Pad.fR), wall < 3.7 (Pad.gR: TopVia2 1.4 inside the
metal; the deck checks it against Metal5), a wall touching the opening, a contact outside the opening, off the
5 nm grid, and the model's range below.

## Limits (what the model does not know)

- **Frequency**: DC to 200 GHz, quasi-static. The whole pad is beta l = 0.35 rad at 200 GHz; the pi is within
  0.005 in S of the distributed section there (0.0043, above). R and L are taken at 140 GHz: R(f) grows as sqrt(f)
  (0.11 ohm at 100 GHz, 0.15 ohm at 200 GHz: the model evaluated from Python at commit ec5ff48), a change far below
  anything that matters here.
- **Geometry range**: the signal pad 20-60 um wide and the gap 5-20 um (`check()` refuses outside; the default:
  34.2 and 12.9). The line model is Heinrich's thickness term at t/s = 0.23 here and the conformal maps have no
  w/s limit; Sakurai-Tamaru is fitted for w/h, t/h >= 0.3 and 0.5 < s/h < 10. Probes of 75 or 100 um pitch put the
  gap at 38 or 63 um with these pads: widen the ground pads' rims towards the signal to stay within 20 um.
- **Neglected**: the pad's corners (the section model runs the full length, the end model the full width: the 3-D
  corner fringe is in neither); the ends' fringe in oxide beside the TopMetal2 (Hammerstad-Jensen put the
  strip's thickness in air); the nitride etched over the opening (-1.3 %, above); the walls' own inductance and
  the return current's path through them (ground taken as one node, the ground pads and the shield); dielectric
  loss (G/wC = 0.002); radiation and surface waves; the substrate (shielded).
- **The probe**: `p` is the calibration's reference plane at the tips, as an on-wafer calibration on an impedance
  standard substrate puts it. Not modelled: the tip-to-pad contact resistance and the tips' own inductance
  (removed by the calibration only as far as the standard's pads resemble these), the probe body's coupling to
  the pads and to the circuit beside them, the landing position beyond the `x` parameter (0.197 pH and a shift
  of C between the pi's ends per um), and the probe's own calibration error.
- **The transition** from the pads to a line of the circuit (bringing the ground pads' edges at +-30 um to a line's
  grounds) belongs to the block's layout and model, not to this primitive: `c` is the pads' chip-side edge.
- **Corners**: only the typical ITF exists; C moves with the oxide thickness as the plate does (55 % of C).
