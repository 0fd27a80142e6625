# DELIBERATE TEST BUG: line Tsh's gap narrowed from s = 8 to 5 um over 70 um of its longest run, on one side
# breaks: the cross-section the line model assumes (Z0 and phase of Tsh change; LVS reads only L and W, and the
#   narrowed gap still meets the kit's TopMetal2 spacing, so DRC and LVS see nothing)
# check: rules
# rule: LN.xsection
# line: Tsh
# A 3 um TopMetal2 strip joined to the inner edge of the ground strip on the left of Tsh's direction of drawing,
# centred on its longest run (the vertical run, on the block's edge side).
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
u0, u1 = gdsedit.longest_run_middle(job.line("Tsh"), 70.0)
job.done(gdsedit.narrow_gap(job, "Tsh", +1, 3.0, u0, u1))
