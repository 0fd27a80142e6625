# faults/: planted faults (deliberate test bugs)

Each file in a block's folder is one planted fault: a deliberate test bug that a check must catch. It is applied to
a COPY (of a generator, of the drawn GDS or of the netlist) in the fault's own run folder; the generators, the
netlists and the lumnet modules carry no fault switch (a test holds layout/ and lumnet/ against the pattern
`rd fault=|self\.fault\b|\bfault: *str|narrow_gap|wall_vias|marker_gap|via_in_opening|short_margin`).

| folder | run by | faults |
|---|---|---|
| `stage/` | every sign-off of the stage (`python -m lumnet signoff stage`) | 14 |
| `lna/` | every sign-off of the LNA (schematic level: its three schematic faults) | 3 |
| `tline/` | tests/test_tline_layout.py (the line primitive's DRC and LVS) | 2 |
| `pad/` | tests/test_pad.py (the probe pad's DRC) | 2 |

The list a sign-off runs is fixed: every file of `faults/<block>/`, read in sorted order (lumnet/faults.py
`files`), on every design; nothing chooses among them by hash, date or count. A file of another kind in a block's
folder is an error, as is a name used twice. `gdsedit.py` (here, outside every block's folder) is the shared code
of the GDS scripts, not a fault.

## The three kinds

- `<name>.patch`: a unified diff, applied with `patch -p1 --fuzz=0` to copies of layout/ and lumnet/ (and of any
  other file it names) in the fault's run folder; the block is then drawn with the patched copy of its generator
  (`lumnet.layout.build(..., generators=<copy>/layout)`). Used where the fault changes how the layout is drawn
  (a device drawn at another size, a net short that the generator's overlap check would refuse, a line drawn long).
  The text before the diff header is the fault's header; the patched lines say `DELIBERATE TEST BUG` too.
- `<name>.py`: a short klayout.db script that edits a copy of the drawn GDS (the input is never written), locating
  what it edits from the layout's sidecar record (lines, stacks, pins); it checks that the layout is what its
  header says it changes and refuses otherwise (`ERR ...`). Used where the fault is an edit of finished geometry
  (vias removed, a strip added to a gap, a wall moved, an opening cut).
- `<name>.toml`: a netlist edit as data. `device` + `scale` (a path through the hierarchy for the LNA:
  `XCAS2/XQ1`) for the schematic faults, held against the spec table; `draw` (`Q1:nx=4`) for a layout drawn from an
  edited copy of the netlist, compared by LVS with the unchanged schematic. Schematic faults stay data rather than
  patches to a copy of the netlist: the netlist is written by xschem at each sign-off (a diff against it, or
  against the .sch file with its coordinates, would have to be remade at each re-sizing and says less than
  "Q1's Nx halved"); the data form applies to whatever sizes are current, fails naming the file when the device or
  parameter is gone, and is the same edit the optimiser's evaluation reads (lumnet.faults.apply).

## The header (every kind)

```
# DELIBERATE TEST BUG: <what the fault is>                  first line, always
# breaks: <what it breaks, and what must see it>
# check: spec | lvs | drc | rules | extracted
# rule: <rule>          drc: the kit rule that must fire; rules: the line rule (lumnet/linerules.py)
# expect: <regex>       lvs: a mismatch message must match it
# line: <line>          rules: the line the fault is on (the rule's message must name it)
```

Indented comment lines continue the key above; other comment lines are free text. A file without this header, a
patch that does not apply exactly, a script that fails or refuses, a check that raises: each is a failure naming
the file (the sign-off fails), never a pass or a miss.

## Caught, missed, listed

A fault is caught only by the named check's own finding: the kit's DRC counting the rule; LVS not matching with a
message that matches `expect`; the line rules counting the rule on the fault's line; for spec (and extracted)
faults, a binding row of the table past its limit with a finite value, at a corner where the clean design meets
that row on the same view. A NaN or missing figure is no catch, nor is a row the clean design misses too.

A fault that its check does not catch stays in the list and is a miss. The one unmet list (spec/unmet.toml) holds
the misses of today as `[[fault]]` lines, each with its block, name, check and the reason: a listed miss does not
fail the sign-off; a miss that is not listed fails it, and so does a listed miss that is caught (take it off the
list), a listed name that is no fault file, and a missing or garbled unmet list.

## The stage's faults (faults/stage/)

| fault | kind | check | what |
|---|---|---|---|
| choke_cut | script | lvs | Tl1's signal cut (4 um): Tl1 missing in the layout |
| cs_half | data | spec | Cs at half its area in the schematic |
| cs_half_drawn | patch | lvs | Cs drawn at half its area: LVS names Cs's area |
| gap_narrow | script | rules LN.xsection | Tsh's gap 8 -> 5 um over 70 um |
| marker_split | patch | rules LN.marker | Tl2 drawn 25 % long, its marker in two pieces |
| nx_half | data | spec | Q1's Nx halved in the schematic |
| q1_nx_drawn | data (draw) | lvs | Q1 drawn at Nx = 4 against the schematic's 5: LVS names Nx |
| q1e_thin | script | extracted | Q1's emitter stack thinned to one via per level |
| short | patch | lvs | a Metal2 strap between the vb and vcas tracks |
| tlb_wall_in | script | rules LN.walls | one wall of Tlb moved 2 um inward |
| tm2_space | script | drc TM2.b | a 1.0 um opening in the TopMetal2 ground |
| ts2_gap_narrow | script | rules LN.xsection | Ts2's gap 8 -> 5 um over its body |
| ts2_wall_cut | script | rules LN.walls | every wall via of Ts2 removed, all levels, both walls |
| wall_cut | script | rules LN.walls | every wall via of Tl1 removed, all levels, both walls |

Which are caught at today's sizes is what the sign-off prints (`fault ... caught | MISSED (listed) | MISSED |
ERROR`) and writes to build/signoff/stage.json; the misses of today stand on the unmet list with their reasons.
