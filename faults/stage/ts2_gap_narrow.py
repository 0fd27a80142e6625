# DELIBERATE TEST BUG: line Ts2's gap narrowed from s = 8 to 5 um along its whole body (stub to stub), on one side
# breaks: the cross-section the line model assumes; Ts2 is a short line (its body under 21 um), which an audit
#   found the line rules skipping; the narrowed gap still meets the kit's TopMetal2 spacing and LVS reads only L
#   and W, so DRC and LVS see nothing
# check: rules
# rule: LN.xsection
# line: Ts2
# A 3 um TopMetal2 strip joined to the inner edge of the ground strip on the right of Ts2's direction of drawing
# (from Cs towards n2: the side away from Tl2, whose gap takes most of the other ground strip).
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
ln = job.line("Ts2")
stub = (sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(ln["points_um"], ln["points_um"][1:]))
        - float(ln["L_um"])) / 2
total = float(ln["L_um"]) + 2 * stub
job.done(gdsedit.narrow_gap(job, "Ts2", -1, 3.0, stub, total - stub))
