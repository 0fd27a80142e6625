# LUMNET: a graded lab course on a D-band SiGe LNA (IHP SG13G2)

A lab course for university staff who teach mm-wave design: a wideband D-band (110-170 GHz) three-stage cascode
SiGe HBT low-noise amplifier in IHP SG13G2, built from blocks that meet a written specification over corners and
mismatch, are clean in the kit's DRC and LVS, and still meet it after extraction. Each lab has a student
template, a hidden reference circuit and a pytest grader (`labs/`).

Today: lab 1 (`labs/01_passive`, the passive sixth-order network against the doubly-tuned transformer) is graded
end to end; one block goes through every sign-off step: `stage`, one cascode stage (npn13G2 CE + CB, 2.0 V)
with the sixth-order output network of the reference paper, every inductor our own coplanar line on TopMetal2; and
the three-stage LNA, `lna` (circuits/lna: the statement of work's block, Fig. 7 of the D-band LNA paper on
sixth-order matching networks), is measured at schematic level (the statement of work's table and our rows on the
`schematic` and `annotated` views at 7 corners, the Monte Carlo, three planted faults). Its NF misses the 8 dB row at
the slow HBT corner on both views (8.62 dB schematic, 9.58 dB annotated: `python -m lumnet signoff lna`, the design
of commit ec5ff48, unchanged since), and its layout, labs 2-4 and the mixer lab are not built: all of it stands on the
unmet list (`python -m lumnet unmet`), which CI prints whole with its count.

## The two commands

```sh
make signoff     # fresh machine: makes .venv (Python 3.11) and build/venv-kpex (Python 3.13, klayout-pex),
                 # then signs off `stage` (table at 7 corners on three views: schematic printed, annotated and
                 # extracted gated; 20-run MC, DRC, LVS, our line rules, extraction with the via stacks counted in
                 # the GDS, planted faults: build/signoff/stage.json, build/datasheet-stage.md) and the LNA
                 # (table at 7 corners on schematic and annotated views, 20-run MC per view, Friis per stage,
                 # planted faults, the moonshot printed: build/signoff/lna.json, build/datasheet.md with its plots
                 # and Touchstone files in build/datasheet/); prints each table and the unmet list
make test        # the test suite, both sign-offs included (what CI runs: .ci/run)
```

`make release` refuses while the unmet list (`spec/unmet.toml`) holds a line, and when it is missing, empty or
does not parse. `make benchmark` runs the LNA's
sign-off on two cores (its printed times are issue 7's benchmark).

The LNA on its own: `.venv/bin/python -m lumnet signoff lna`; its centring `.venv/bin/python -m lumnet centre lna
--evals 600 [--write]` (circuits/lna/centre.toml: what it may move, the aims; seeded Nelder-Mead over both views at
the HBT corners, prints the hand analysis beside); its layout estimate `.venv/bin/python -m lumnet estimate lna`
(predicted from the stage's extraction, structure by structure: circuits/lna/estimate_from_stage.toml); its Monte
Carlo at other seeds `.venv/bin/python -m lumnet mc lna --seeds 1,2,3`.

## Staff: grading a lab and handing out its kit

```sh
.venv/bin/python -m lumnet grade passive submissions/alice submissions/bob   # one or many submission folders
.venv/bin/python -m lumnet grade passive submissions/                        # or a class folder: one per student
.venv/bin/python -m lumnet student-kit passive     # build/student-kit/01_passive.tar.gz: student/ + self-check
```

`grade` writes, per student (the folder's name), `build/grades/passive/<student>/report.md` (the check table:
value, expected, tolerance, bench, pass and what the student reads; hand against `.ac` with the full network
beside; the S21 comparison and the zeta sweep; `zin.png` with the hand poles and zeros marked, `s21.png`), and
one `build/grades/passive/class.csv` (student, each check 1/0, passed, total) that holds every student graded into
that folder: a call adds its students' rows, a student graded again gets a fresh row in place of the old one, every
other row is kept (submissions graded as they come in, one folder at a time, end up in the one file; `--out DIR`
starts another class). A folder given is a class folder when it holds neither dtt.sch nor sixth.sch and one of its
subfolders does (each subfolder then a student); any other folder is one student, whatever else it holds: a folder
with no schematic is graded too, its report's files check failing and naming what is missing (case c-5). `--no-plots`
leaves out the report's two images and nothing else: the same students, reports and class.csv. A class.csv there
that is not this lab's (another header, a student twice, a garbled row) is refused with one line naming the file
and line, before anything is graded, and left as it is. It exits 1 when any
check of any student graded in that call fails, 2 on a wrong lab, folder or class.csv; it never writes into a
submission folder. One submission takes about 2 s on one core
(2.2 s: `python -m lumnet grade passive labs/01_passive/reference`, 8-core machine, the design of commit ec5ff48). `pytest labs/01_passive/grader --submission DIR` runs the same checks as pytest tests. The student
kit holds `student/` (README with the task, template schematics and benches) and under `selfcheck/` the grader
(`lumnet`, the lab's benches and `grader/`) that a student runs on their own folder; never `reference/`. Its
`grader/lab.toml` is the student copy of the staff's (written by `student-kit`: `[student] selfcheck = true`, without
the brief's figures and without how L1 and L2 follow from LC and zeta), and with it the grader gives the staff's
verdicts but prints nothing the task asks students to work out by hand: no value of L1 or L2 (held to the task's
rule instead, L2/L1 = zeta and L1 // L2 = LC), no hand figure, no bound of eq. 6, no `.ac` figure (only how far it
lies from the hand figure of the student's own elements), no S21 or |Zin| figure and no plot. The staff's grader
prints everything.

Lab 1's staff copy: `labs/01_passive/grader/lab.toml` (the statement of work's element values, tolerances, ports, sweep; the
grader reads nothing of that from a submission) and `labs/01_passive/reference/` (both networks complete and
`REPORT.md`, the figures the grader expects, written by `python -m lumnet lab-report passive`; a test fails when it
is stale).

Sizes: `.venv/bin/python -m lumnet centre stage [--write]` centres the stage's sizes on its table (circuits/stage/
centre.toml: what it may move; Nelder-Mead, a counted budget); `.venv/bin/python -m lumnet viastacks stage
[--write]` prints (and writes into the schematic) the via stacks the layout draws.
When a layout or a size changes, `.venv/bin/python -m lumnet estimate stage` (39 s on 8 cores, the
design of commit ec5ff48) draws, checks and extracts the
layout again and rewrites `circuits/stage/layout_estimate.toml`, the layout estimate that the schematic view carries
(below); the sign-off fails while the committed estimate is off a fresh extraction.
Needs the IHP kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), ngspice 45, xschem, KLayout and `$PYTHON_EXE`
(a Python with the klayout module, for the kit's `run_drc.py`), and Debian's `/usr/bin/python3.11` and
`/usr/bin/python3.13` with their `-venv` packages (`.ci/run` installs these with apt when missing; other
interpreters: `make PY311=... PYKPEX=...`). A test that cannot find the kit or a tool is skipped with `nokit` and
the missing path; under `CI=true` (as CI runs: `.ci/run` sets it itself, so a local run of `.ci/run` fails the same
way) it fails instead, and so does any other skip or xfail.

## Where things are

| folder | what |
|---|---|
| `labs/01_passive/` | lab 1: `student/` (README, template `dtt.sch`, `sixth.sch`, symbols, `.ac` benches), `reference/` (hidden: complete networks, `REPORT.md`), `grader/` (`lab.toml`, the staff's data; pytest files) |
| `spec/` | the specification tables as data: `stage.toml` (the stage's budget, ours), `lna.toml` (the statement of work's LNA table with its own words in `source`, binding and stretch rows, our rows marked "ours", the MC rows, the moonshot, each row's hand analysis: a limit never changes), `inventory.toml` (every item of the statement of work, with the test that exercises it once built), `unmet.toml` (THE list: every binding figure not met, with its view, worst corner and value; every item of the inventory not built; every planted fault not caught) |
| `circuits/tline/` | our coplanar line: `cpw.lib` (segmented RLGC subcircuits, generated), `cpw.sym`, README with the model and its limits |
| `circuits/viastack/` | our via stack (TopMetal2 down to a device pin as series R and L): `viastack.lib` (generated), `via.sym` (a short in LVS), README with the model, the stage's stacks and the limits; `python -m lumnet viastacks stage` prints the stacks a fresh layout draws against the schematic's |
| `circuits/pad/` | our GSG probe pad (TopMetal2 over a Metal1 shield, 50 um pitch): `pad.lib` (generated), `gsg.sym`, README with the model, its numbers and limits; drawn by `layout/pad.py` |
| `circuits/bias/` | the bias cell of one cascode stage (issue 7): `bias.sch` / `bias.sym` (mirror with emitter degeneration, Q1's DC emitter return Re1 bypassed by Ce, CB divider), `tb_bias.sch` (the cell with the stage's cascode on 2.0 V), README with the hand analysis, the MC over 11 seeds, the corners, the RF cost and the change proposed for `stage.sch`; `python -m lumnet.bias` measures it all again |
| `circuits/lna/` | the LNA (issue 7): `lna.sch` (top: MN1, three cascodes, MN3-MN5, bias cells above), `cascode.sch` / `cascode_mn2.sch` (stage 1: with MN2), `net6*.sch` (one schematic per sixth-order network), `tb_lna.sch` (GSG pads, 50 ohm ports), `centre.toml`, `hand.toml` (the hand analysis as data), `estimate_from_stage.toml` and `layout_estimate.toml` (the predicted estimate), README with the hand analysis, the sizing and the milestone |
| `circuits/stage/` | `stage.sch` / `stage.sym` (xschem), `tb_stage.sch` (bench: 50 ohm ports, supply), `layout_estimate.toml` (the layout's interconnect C on the schematic's nets), `centre.toml` (what `python -m lumnet centre stage` may move), `README.md` (how the stage was sized, what the truthful models cost) |
| `benches/passive/` | lab 1's grader deck (jinja2): every bench of a submission in one `.ac` run per schematic |
| `benches/lna/` | the LNA's decks: `sp` (60-220 GHz, both -3 dB edges), `noise` (.noise over the band), `op` (power, each stage's current, every Vce), `tran` (P1dB), `stab` (mu 1-300 GHz), `mc` (per-stage mirror currents, S21 and NF at 140 GHz); `settings.toml` the sweeps |
| `benches/stage/` | ngspice control decks (jinja2): `sp` (S-parameters + noise 100-180 GHz, IEEE NF), `noise` (.noise at 140 GHz), `op` (DC power, every Vce), `tran` (P1dB at 140 GHz, .tran + Fourier, peak Vce), `stab` (mu over 1-300 GHz), `drive` (the bias under the P1dB drive, 300 periods), `mc` (fixed-seed mismatch MC) |
| `benches/bias/` | the bias cell's decks: `op` (every probe), `sens` (area sensitivities by `alter`), `mc` (fixed-seed mismatch MC), `rppd` (each resistor alone) |
| `layout/` | klayout.db generators: `tline.py` (the line primitive), `pad.py` (the GSG pad), `stage.py` (the block, sizes read from its netlist; it records its via stacks) |
| `faults/` | the planted faults, one file each (`stage/`, `lna/`, and the line and pad faults of the tests), applied to copies; README with the format |
| `signoff/` | `lumnet.lvs` (kit LVS deck included unchanged + a length/width tolerance on `res_topmetal2`), `EXTRACTION.md` |
| `lumnet/` | the shared Python: `kit` (discovery), `ngspice` (runs), `xschem` (netlists), `spice` (netlist text), `cpw` (line model), `measure`, `spec`, `benches`, `drc`, `lvs`, `pex`, `estimate` (layout estimate; the LNA's predicted from the stage's), `floorplan` (the LNA's core area until its layout exists), `friis` (the LNA stage by stage), `viastack` (via stacks), `pad` (GSG pad model), `centre` (the committed optimiser), `layout` (runs the generators), `faults` (runs faults/<block>/ on copies), `unmet` (the list and the inventory), `signoff`, `datasheet`, `grade` (checks, class CSV, reports, student kit), `passive` (lab 1's data and hand analysis, eqs. 1-6), `passive_grade` (lab 1's grader) |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` files taken from elsewhere |

## What the sign-off does (`python -m lumnet signoff stage`)

1. Netlists `stage.sch` and `tb_stage.sch` headless with xschem (the kit's xschemrc).
2. Runs `sp` (S-parameters and noise 100-180 GHz; NF as the IEEE figure, T0 = 290 K), `noise` (.noise at
   140 GHz, 290 K), `op` (DC power, every Vce), `tran` (P1dB at 140 GHz and each HBT's peak Vce), `stab`
   (Edwards-Sinsky mu over 1-300 GHz) and, at each corner's P1dB drive, `drive` (300 periods: the supply current
   and the common-base base under drive, printed beside the DC Vce row) on the annotated view (the xschem
   netlist in its bench with the committed layout estimate: at 140 GHz a few fF move the band by 5-10 GHz, so the
   schematic is simulated with its layout's C, attached in the bench to the nets by name, never drawn in the
   block) at the 7 corners (typical; fast and slow sections of cornerHBT, cornerCAP, cornerRES one at a time) and
   the 20-run Monte Carlo (kit `_mismatch` sections, `setseed` fixed). Every netlist carries the lines with their
   end stubs and the via stacks (circuits/tline, circuits/viastack).
3. Draws the layout from the schematic's sizes, runs the kit DRC (full deck, no density) and our LVS, holds the
   schematic's via stacks against the ones the layout draws (circuits/viastack) and runs our line rules (every line
   over its whole body: its gaps, ground strips, walls, marker and length, and no metal between its signal and its
   Metal1 plane, which the extracted view does not see; the clean stage's own findings stand on the unmet list
   message by message, word for word: where and by how much, so any other message fails, on a line with listed
   findings too, and so does a listed one that is gone); on an LVS match,
   extracts it
   (klayout-pex 2.5D CC, lines re-modelled from the LVS-extracted L and W, via stacks put back as R-L) and re-runs the
   whole table and the MC on the extracted netlist; holds the committed layout estimate against this extraction
   (a net fails when it is off by more than 15 % of the fresh value and more than 0.5 fF: whichever allowance
   is larger holds).
4. Plants the faults: every file of `faults/<block>/` (a deliberate test bug each, applied to a copy: a patch of a
   generator, a klayout.db edit of the drawn GDS, or a device scaled in a copy of the netlist; faults/README.md):
   CE Nx halved; CS at half area in the schematic and in the layout; supply choke cut; a TopMetal2 spacing cut; two
   nets shorted; a line's gap narrowed, its walls cut or moved, its marker split; a via stack thinned. Each is
   caught by its named check (a finite figure past its limit where the clean design meets the row, the DRC rule,
   the LVS message, a line-rule finding the clean layout does not give) or stands on the unmet list as a miss; the
   product carries no fault switch.
5. Holds every figure against its row, prints one table (row, corner, view, value, limit, margin, pass) and
   the unmet list (the LNA's band item is four rows: its width, both edges, and `band_cover`, the least S21 from 125
   to 155 GHz, on to the peak, above peak - 3 dB: the edges' distance from 125 and 155 GHz is no margin of the
   band's, which a dip inside it can split; `band_cover`'s margin, in dB of S21, says how near it is), and fails if a miss is not on the list, a listed row is met, or a listed figure's worst corner or
   value is not the fresh one.

ngspice runs one thread each, `LUMNET_JOBS` of them at a time (default: the cores), each in its own folder
under `build/`, emptied before the run; every KLayout run gets a temporary folder of its own. A check that cannot
run (a missing tool, file or report section, an unparsed line, a failed `meas`) stops the sign-off with one line
naming what is missing and exit 2, never a pass.

## Packages

All packages the statement of work names are served and used: numpy, scipy, sympy, scikit-rf (line model cross-check),
spicelib, jinja2 (bench decks), pytest, matplotlib (datasheet plots); klayout-pex 0.6.12 runs in its own Python
3.13 venv (Debian's python3.13: it needs >= 3.12 and does not install on 3.11).
