# DELIBERATE TEST BUG: every wall via of line Tl1 removed, at every level (Via1 .. TopVia2), on both walls
# breaks: Tl1's ground strips float above the Metal1 plane (the line is no longer the grounded coplanar line its
#   model assumes); the metal strips of the walls stay, so the kit's DRC and LVS see nothing
# check: rules
# rule: LN.walls
# line: Tl1
# Vias are kept only where another line's wall or a recorded via stack crosses Tl1's wall strip (at the tee n1).
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
job.done(gdsedit.remove_wall_vias(job, "Tl1"))
