# DELIBERATE TEST BUG: every wall via of line Ts2 removed, at every level (Via1 .. TopVia2), on both walls
# breaks: Ts2's ground strips float above the Metal1 plane; Ts2 is a short line (its body under 21 um), which an
#   audit found the line rules skipping; the metal strips of the walls stay, so the kit's DRC and LVS see nothing
# check: rules
# rule: LN.walls
# line: Ts2
# Vias are kept only where another line's wall or a recorded via stack crosses Ts2's wall strip (Tl2's wall).
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
job.done(gdsedit.remove_wall_vias(job, "Ts2"))
