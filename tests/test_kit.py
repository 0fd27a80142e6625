"""The environment every kit tool runs in (lumnet/kit.py): the kit named, one thread, and a temporary folder of its
own per run (the kit's PCell library writes fixed-name files there: two KLayout runs sharing one collide)."""
from __future__ import annotations

import os

from lumnet import kit


def test_each_run_gets_a_temporary_folder_of_its_own():
    a, b = kit.env(), kit.env()
    assert a["TMPDIR"] != b["TMPDIR"]
    for e in (a, b):
        assert os.path.isdir(e["TMPDIR"]) and not os.listdir(e["TMPDIR"])
        assert e["TMPDIR"] != os.environ.get("TMPDIR", "/tmp")
        assert e["PDK"] == "ihp-sg13g2" and e["OMP_NUM_THREADS"] == "1" and e["KLAYOUT_PATH"]
