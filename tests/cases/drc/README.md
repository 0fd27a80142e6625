# DRC report cases (tests/test_gates.py, tests/test_cannot_run.py)

Written by hand in the format of the kit deck's report (`.lyrdb`, as `lumnet/drc.py` parses it): the probe rule of
every table of the main deck (`lumnet/drc.py` TABLE_PROBES: a rule of that table that no other deck reports) and
of the extra-rules deck (`Slt.c.M1`), and TM2.b items.

| file | what |
|---|---|
| `clean.lyrdb` | every probe, no item: 0 errors (but 36 rules: too few for the full deck) |
| `one_error.lyrdb` | every probe, one TM2.b item: 1 error |
| `no_extra_deck.lyrdb` | the extra-rules deck's probe missing: that deck did not run |

tests/test_cannot_run.py writes damaged copies of these (a category dropped, an item of no or an unknown category,
no `<items>`, an empty file) into its own temporary folder.
