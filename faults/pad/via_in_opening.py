# DELIBERATE TEST BUG: a TopVia2 (0.9 um) on a 4 x 4 um TopMetal1 plate under the middle of the signal pad's opening
# breaks: the kit's pad rule Pad.kR (no via under a pad opening, where the probe lands)
# check: drc
# rule: Pad.kR
# For the pad tests (tests/test_pad.py): the signal opening is the middle one of the three Passiv openings.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402
import klayout.db as db  # noqa: E402

job = gdsedit.Job(sys.argv)
opens = sorted(gdsedit.boxes(job, "Passiv"), key=lambda b: b.center().y)
if len(opens) != 3:
    gdsedit.fail(f"{job.gds}: {len(opens)} pad openings (Passiv), wanted 3 (ground, signal, ground)")
c = opens[1].center()
plate, via = round(2.0 / job.dbu), round(0.45 / job.dbu)
job.top.shapes(job.li("TopMetal1")).insert(db.Box(c.x - plate, c.y - plate, c.x + plate, c.y + plate))
job.top.shapes(job.li("TopVia2")).insert(db.Box(c.x - via, c.y - via, c.x + via, c.y + via))
job.done({"at_um": job.um(db.Box(c.x - via, c.y - via, c.x + via, c.y + via))})
