# DELIBERATE TEST BUG: one wall of line Tlb moved 2 um inward, towards the signal (metal strips and vias)
# breaks: the cross-section the line model assumes (the wall's face sits 2 um nearer the gap); Tlb is a short line
#   (its body under 21 um), which an audit found the line rules skipping
# check: rules
# rule: LN.walls
# line: Tlb
# The wall on the right of Tlb's direction of drawing (from n2 towards out), over Tlb's whole drawn length; the
# moved wall still stands on the Metal1 plane's outer stripe, under the TopMetal2 ground.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
job.done(gdsedit.move_wall(job, "Tlb", -1, 2.0))
