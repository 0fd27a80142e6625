# Parasitic extraction (lumnet/pex.py)

**Tool.** klayout-pex (`kpex`) 0.6.12, in its own Python venv (`build/venv-kpex`, made by the Makefile from Debian's python3.13; it needs >= 3.12). It
brings the klayout Python module 0.30.12. For its LVS step it calls the `klayout` binary on PATH (0.30.8 here; its
version check wants >= 0.30.3). To use another binary, set `KPEX_KLAYOUT_EXE`. kpex ships its own copy of the
SG13G2 LVS deck and tech data, so the 2.5D engine needs no `PDK_ROOT`, `PDK` or `KLAYOUT_PATH`: a run with only
`PATH` and `HOME` set gave the same result (commit b54cdee, run not recorded). `LUMNET_KPEX` overrides the path to the kpex executable.
Command, as pex.py runs it:
`kpex extract --pdk ihp-sg13g2 --gds <copy>.gds --cell <CELL> --2.5D --mode CC --blackbox true --out-dir <D> --threads N`.
kpex writes to `<D>/<gds stem>__<CELL>/`:
- `<CELL>_k25d_pex_netlist.spice`: the SPICE netlist that pex.py reads.
- `<CELL>_k25d_pex_netlist.csv`: `Device;Net1;Net2;Capacitance [fF];Resistance [Ω]`.
- `<CELL>_extracted.cir`: the LVS netlist.
- `<CELL>.lvsdb.gz`, `<CELL>_k25d_pex_report.rdb.gz`, and the logs `kpex.log`, `kpex_plain.log`, `<CELL>_lvs.log`.

The LVS result is cached in `<D>/.kpex_cache`. The LVS log always says "Netlists don't match": kpex compares against a
dummy schematic, so this is expected and is not an error.

**What is extracted.** The 2.5D engine gives lumped capacitances. Each net gets a capacitance to ground (the substrate,
which kpex calls `VSUBS` and merges into the HBT substrate net `sub!`), and each pair of nets gets a coupling
capacitance. Both include area, fringe and sidewall terms, over all metals from Metal1 to TopMetal2. With
`--blackbox true`, npn13G2 and cmim stay kit model calls, and their internal capacitance comes only from the kit
models:
- `npn13G2 c b e bn Nx=..`: pex.py keeps only `Nx` (and `m` when it is not 1). It drops `le` and `we`, because the
  ngspice model takes `Nx`.
- `cap_cmim w l`.
- `rppd w l b` (three pins: the body net is the third).

Two things in the layout and the netlist that kpex needs (found on `stage`):
- **One Metal5 shape under each MIM.** kpex's copy of the kit deck drops a cmim whose MIM covers two Metal5 shapes
  ("cap_cmim btmmetal is 2, should be 1" in `<CELL>_lvs.log`), e.g. the PCell's bottom plate and a top-cell ground
  copy of it; the MIM's capacitance then turns up as a huge parasitic instead. layout/stage.py keeps top-cell Metal5
  0.3 um outside every MIM (the PCell plate reaches 0.6 um): the kit's LVS matched either way, kpex did not.
- **Floating conductors.** A poly resistor body comes out of kpex as a net of its own that touches only capacitors
  (the rppd device stands for it), which makes ngspice's DC matrix singular. `pex.fold_floating` removes every such
  node by star-mesh reduction (C_ij += C_ki C_kj / sum_k C_k), exact for a capacitor-only node at every frequency,
  and the netlist's header names the nets it folded.
- A line end need not be a port of the extracted cell: kpex makes ports of some labelled nets only (a tee of three
  lines that touches no device is not one), so pex.py asks only that each end label reached the netlist.

Figures of the test cell: `.venv/bin/python -m pytest tests/test_pex.py` at commit ec5ff48 (7 passed), read from the
netlists it writes (build/test_pex/x/). The MIM plate overlap is not counted a second time: on the test cell, the
in–base coupling is 0.67 fF, against 55 fF for the MIM itself (the kit's cmim model at 6 x 6 um, by hand). The test
cell (`tests/cases/pex_cell.py`: npn13G2 Nx=2, cmim 6u x 6u, TopMetal2 wires, one 40 x 6 um line): kpex writes 13
capacitors (18.6 fF, those to `VSUBS` included); pex.py ties `VSUBS` and `sub!` to the caller's ground, drops the two that
then end on ground at both sides (6.1 fF) and merges the parallel ones: 6 capacitors, totalling 12.55 fF. The netlist runs an `.op` in ngspice with `.lib cornerHBT.lib hbt_typ` and
`.lib cornerCAP.lib cap_typ`: Ic = 1.20 mA at Vbe = 0.85 V and Vc = 1.2 V (the test holds it between 0.1 and
10 mA).

**What is not extracted.**
- Resistance of interconnect and vias from kpex: CC mode gives C only (the vias of the stacks are counted instead: below). `--mode RC` fails on any cell that holds an npn13G2
  ("tech info can't model ... emwind_drw (33/0)", exit 1). On an interconnect-only cell
  (`tests/cases/pex_rc_cell.py`: 60 um TopMetal2 + 8 TopVia2 + 60 um TopMetal1, ports as pin shapes) RC mode runs
  in 5.8 s. It gives a DC resistor network (`Rext_*`, internal nodes named like `a|b.$8.TopMetal2`), 0.41 Ω from a
  to b, plus the C on those nodes. (`pex.run_kpex(..., mode="RC")` on that cell and on the test cell above, at
  commit ec5ff48 from Python; the a-to-b resistance solved from its `Rext_*` network.) This is DC sheet and via resistance: there is no skin effect at 140 GHz.
- Inductance of any conductor: nothing in kpex gives it. The line stubs (2 um of signal outside each marker) are in
  the line model, which models `l + 2*stub` (circuits/tline/README.md); their capacitance is then counted twice,
  by kpex and by the model (C' * stub = 0.19-0.24 fF per line end). The inductance of feeds is missing: keep them
  short in the layout.
- Via stacks are not extracted by kpex; they are **counted in the GDS and put back** (lumnet/viacount.py,
  lumnet/viastack.py, circuits/viastack/README.md). For each stack the schematic carries (a device terminal joined
  to TopMetal2 or to a cap plate: `viastack.required`), the generator's record gives the box of each level's via
  array; lumnet/viacount.py counts the via shapes of that level inside that box (shrunk by 1 nm) in the top cell of
  the GDS, with the kit's klayout.db, and takes the counted array's extent. The extracted view then gets, for each
  stack, `XV<device><pin> <extracted net> vs_<device>_<pin> via_<bottom>_<top> <counts> w_um= l_um=` between the
  extracted net and the device pin: R = sum over levels of RPV / n (the ITF's per-via resistance, the counted n),
  L = the Hoer-Love partial self-inductance of the counted cross-section over the stack's height. A level with no via
  in its box is an open, refused naming the stack. The sign-off prints each stack whose counts are off the
  generator's record (`viastacks_off_record`), and the schematic's via instances are held against the counted
  stacks (viastack.compare). Planted: Q1's emitter stack thinned to one via per level (faults `q1e_thin`):
  R 0.99 -> 30.3 ohm, L 2.55 -> 5.56 pH; the extracted view's S21(140) falls 8.65 -> 4.68 dB at typ (6.69 ->
  3.24 dB at hbt_wcs), S11 -8.26 dB, NF 8.47 dB at typ: the table catches it at every corner (`python -m lumnet
  signoff stage` at commit ec5ff48, its fault line and its extracted view). DRC and LVS stay clean, as the audit
  found.
- **Not extracted: the resistance of metal straps and feeds** between a stack's top (or a device pin) and the line
  or cap it joins (the Metal2 strap at Q1's collector and Q2's emitter, the TopMetal2 feeds to the lines' stubs).
  kpex's RC mode refuses a cell with an npn13G2 (above). Bound by hand: the straps are 1-3 squares of Metal2-Metal5
  (0.088 ohm/sq in the kit ITF, sg13g2_typ.itf) or TopMetal2 (0.011 ohm/sq): at most 0.3 ohm per connection, against the 1-2 ohm of the
  stacks they feed; the thinned stack's 29 ohm more moved S21 by 4.0 dB at typ (above), so a strap moves it by
  about 0.04 dB at most (scaled by hand).
  Their inductance is in the line stubs' model where they are TopMetal2, and not extracted elsewhere.
- **Lines from their drawn geometry**: each line is the model at the L and W that LVS extracts from its marker, plus
  the drawn stubs (`stub=`); lumnet/linerules.py holds the marker to the drawn line (one piece per line, its length
  equal to LVS's L and to the signal drawn between the stubs) and the cross-section to the model's (gap, ground
  strips, wall vias at their pitch at every level): a line drawn otherwise fails that deck, not the model.

**The three views** (spec/stage.toml `views`, printed side by side with what each step moved:
`signoff.format_views`): `schematic`, the xschem netlist as drawn (its via stacks at the schematic's counts, its
lines at the schematic's lengths); `annotated`, plus the committed layout estimate (the interconnect C of the last
extraction, on the schematic's nets); `extracted`, from the layout: kpex's C, the via stacks as counted in the GDS
(R, L), the lines at LVS's L and W. The stage gates the last two.

**How the lines are re-modelled.** Each line is TopMetal2 under the marker TopMetal2.res (134/29). kpex's own LVS
deck recognises the marker and extracts a `res_topmetal2` device with L and W. Its 2.5D netlist writer then stops
with "device model mappings ... missing: res_topmetal2", so the original GDS cannot be extracted as it is.
`pex.extraction_copy` therefore writes a copy of the GDS with these changes:
1. It removes the marker, and the TopMetal2 under it, from the whole hierarchy.
2. It puts the rest of TopMetal2 back, merged, into the top cell.
3. It puts a text label on TopMetal2 text (134/25) at each line end the caller gives. The label goes 50 nm inside
   the metal when the point lies on the marker edge. An end that does not touch exactly one TopMetal2 shape is an
   error.

As a result, the two ends of each line are separate nets carrying the caller's names. A net with two labels comes
out as `l1_b|out`, and pex.py treats either label as its name. The line body also drops out of the capacitance
extraction, since its C belongs to the line model. `pex.subckt` then writes an ngspice subcircuit with:
- the caller's pins, in the caller's order;
- the kit devices;
- the capacitors, with `VSUBS` and `sub!` tied to the caller's ground;
- each line as `X<name> <end1> <end2> <gnd> cpw_w<W> l=<L>u`, with W and L taken from the LVS `res_topmetal2`
  devices (the subcircuit's default `stub=2u` adds the drawn stubs). The model name is written as in
  lumnet/cpw.py, so W = 6.5 gives `cpw_w6p5`.

What the line does not cover: the coupling from its signal body to neighbours that are not part of the CPW, and any
metal drawn between its signal and its Metal1 plane (a plate or a route under the line): with the body's TopMetal2
removed, kpex never sees the signal over it, and the line model assumes nothing there. The line rules hold that
(LN.xsection's lower region: no Metal2 .. TopMetal1 or MIM from the centreline out to the walls' inner faces less
0.5 um, over the whole body), and the sign-off fails on any such metal the unmet list does not hold message by
message. Listed there today: the ground rings of Cvb, Cvcc and Cvbo under the last 1.6 um of Tsh, Tl1 and Tl2, and
Ccas's under Tla's left gap over its first 3.4 um; the extracted view does not carry them.

**Run time.** The test cell's kpex run (`pex.run_kpex` on its extraction copy, at commit ec5ff48 from Python, on a
machine shared with other jobs): 7.3 and 6.4 s wall time with `--threads 1`, 6.1 and 5.9 s with `--threads 2`; of
it, kpex's LVS 1.9–2.4 s ("LVS Total Run time" in its log). A rerun with the LVS cached takes 1.4–1.5 s. An earlier
measurement (commit b54cdee, not recorded) read 7–12 s either way, CPU time 7.5 s, most of it kpex's LVS (5–10 s),
the 2.5D engine about 1–2 s, 2.4 s cached. `--threads` does not change the 2.5D engine: it is meant for FasterCap.
kpex passes `-rd thr=22` to its LVS whatever `--threads` says (its log at commit ec5ff48). The bundled deck does not
read `thr`, and the LVS used one core (user time ≈ wall time; the earlier measurement).
