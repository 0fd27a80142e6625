# DELIBERATE TEST BUG: the Metal1 shield under the pads drawn 6.5 um beyond them on every side (the pad's own
#   margin is larger)
# breaks: the kit's recommended pad rule Pad.fR_M1 (a metal leaving a pad runs on for at least 7 um)
# check: drc
# rule: Pad.fR_M1
# For the pad tests (tests/test_pad.py): the shield is the one Metal1 shape, the pads the TopMetal2 shapes.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402
import klayout.db as db  # noqa: E402

job = gdsedit.Job(sys.argv)
shield = gdsedit.boxes(job, "Metal1")
if len(shield) != 1:
    gdsedit.fail(f"{job.gds}: {len(shield)} Metal1 shapes, wanted the one shield")
pads = db.Box()
for b in gdsedit.boxes(job, "TopMetal2"):
    pads += b
sh = shield[0]
margins = {pads.left - sh.left, sh.right - pads.right, pads.bottom - sh.bottom, sh.top - pads.top}
new = round(6.5 / job.dbu)
if len(margins) != 1 or margins.pop() <= new:
    gdsedit.fail(f"{job.gds}: the shield is not one margin larger than 6.5 um beyond the pads on every side")
job.replace("Metal1", db.Region(pads.enlarged(new, new)))
job.done({"shield_um": job.um(pads.enlarged(new, new))})
