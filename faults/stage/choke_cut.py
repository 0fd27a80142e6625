# DELIBERATE TEST BUG: the supply choke line Tl1 cut: 4 um of its signal removed in the middle of its first run
# breaks: the collector's DC supply (vcc no longer reaches n1 through Tl1): LVS must name Tl1 missing
# check: lvs
# expect: device TL1 RES_TOPMETAL2 .*missing in layout
# The cut is a box across the signal (W into each gap, clear of the ground); the line's marker stays as drawn.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
ln = job.line("Tl1")
(x0, y0), (x1, y1) = ln["points_um"][:2]
job.done(gdsedit.cut_signal(job, "Tl1", (abs(x1 - x0) + abs(y1 - y0)) / 2, 4.0))
