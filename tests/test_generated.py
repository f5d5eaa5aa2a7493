"""Generated netlists in the tree must equal what their generators write now."""

import os
import subprocess
import sys

from habsram import stimulus

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_stimuli_are_current(tmp_path):
    for name in ("function", "window", "power", "standby"):
        out = tmp_path / f"{name}.sp"
        assert stimulus.main([name, str(out)]) == 0
        with open(os.path.join(ROOT, "benches", f"macro_{name}_stimulus.sp")) as handle:
            assert handle.read() == out.read_text(), f"benches/macro_{name}_stimulus.sp is stale"


def test_top_level_is_current():
    script = os.path.join(ROOT, "cells", "make_habsram16.py")
    for function, name in (("array", "array.spice"), ("top", "habsram16.spice")):
        code = f"import runpy; print(runpy.run_path({script!r})[{function!r}](), end='')"
        written = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                                 check=True).stdout
        with open(os.path.join(ROOT, "cells", name)) as handle:
            assert handle.read() == written, f"cells/{name} is stale"
