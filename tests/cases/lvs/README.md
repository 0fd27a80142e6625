# LVS verdict cases (tests/test_gates.py)

What `lumnet/lvs.py` reads after an LVS run, cut from runs of our wrapper on the line cases of
`tests/test_tline_layout.py` (`tline_bend`, schematic `tests/cases/tline_bend.spice` and its variants):

| file | what | from |
|---|---|---|
| `match.out` | the end of the deck's output: "Congratulations! Netlists match." | `tline_bend.spice` (L 196 um) |
| `nomatch.out` | the end of the deck's output: "ERROR : Netlists don't match" (the run exited 0) | `tline_bend_l199.spice` |
| `noverdict.out` | the same output cut before its verdict line (a run that did not finish) | |
| `match_xref.out` | the `LUMNET_XREF` line the `.lvsdb` reader prints, every pair matched | `tline_bend.spice` |
| `length199_xref.out` | the same, the line 199 um in the schematic, 196 um drawn: device and nets unmatched | `tline_bend_l199.spice` |
| `cut_xref.out` | the same for a cut line: nothing compared | the cut layout |
| `length199_lvsdb.txt` | the comparer's messages in the `.lvsdb` (`M(E B('...'))`) | `tline_bend_l199.spice` |
| `warning_lvsdb.txt` | written by hand: one comparer warning (`M(W ...)`), no error | |

tests/test_gates.py also derives cases from these in the test itself: `match_xref.out` with one net, device, pin,
subcircuit or circuit given another status (skipped, ambiguous, undecided, unknown) or one side only, its LUMNET_XREF
line cut or misshapen; a run folder with the `.lvsdb` missing or empty, the output with no verdict or without our
tolerance line. tests/test_lvs_damage.py garbles copies of a real run of the stage that it makes itself (a `.lvsdb`
is extraction output and is not committed).
