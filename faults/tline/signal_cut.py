# DELIBERATE TEST BUG: 3 um of the line's signal removed, 60 um along its centreline from its start
# breaks: the line's continuity (an open: LVS must not match); a 3 um TopMetal2 space meets TM2.b, so DRC is clean
# check: lvs
# expect: RES_TOPMETAL2 .*missing in layout|the extracted circuit is empty
# For the line tests (tests/test_tline_layout.py): the one line of the test layout's sidecar.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
job.done(gdsedit.cut_signal(job, gdsedit.only_line(job)["name"], 60.0, 3.0))
