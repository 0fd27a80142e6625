# DELIBERATE TEST BUG: 1 um of the line's signal removed, 60 um along its centreline from its start
# breaks: TopMetal2 spacing (a 1 um space; the kit's rule TM2.b wants at least 2.0 um), and the line's continuity
# check: drc
# rule: TM2.b
# For the line tests (tests/test_tline_layout.py): the one line of the test layout's sidecar.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
job.done(gdsedit.cut_signal(job, gdsedit.only_line(job)["name"], 60.0, 1.0))
