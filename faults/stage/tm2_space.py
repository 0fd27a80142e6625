# DELIBERATE TEST BUG: a 1.0 um wide, 6 um long opening cut into the TopMetal2 ground
# breaks: TopMetal2 spacing (1.0 um across the opening; the kit's rule TM2.b wants at least 2.0 um)
# check: drc
# rule: TM2.b
# The opening lies at least 3 um inside the ground polygon under the gnd pin and outside every line's footprint
# (the lines keep their cross-section), at the lowest, then leftmost place where it fits.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
job.done(gdsedit.cut_ground(job, "gnd", 1.0, 6.0, 3.0))
