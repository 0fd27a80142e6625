# DELIBERATE TEST BUG: Q1's emitter via stack (Q1.E) thinned to one via per level in the drawn GDS
# breaks: the emitter's series R and L (R about 1 ohm -> about 30 ohm by the ITF's resistance per via): the extracted
#   view, whose stacks are counted in the GDS (lumnet/viacount.py), must miss the table; DRC and LVS see nothing
# check: extracted
# The stack's recorded box per level (sidecar `stacks`) locates its vias; the lowest-left via of each level stays.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gdsedit  # noqa: E402

job = gdsedit.Job(sys.argv)
job.done(gdsedit.thin_stack(job, "Q1.E"))
