import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# targets that simulate a drawn block, whose layout a fresh tree does not have
SIMULATING = ["macro", "power-corners", "setup-hold", "crossings", "model-check"]
LAYOUTS = ["column", "array", "wordline_driver", "dummy_row", "replica_column"]


@pytest.mark.parametrize("target", SIMULATING)
def test_a_simulating_target_draws_the_layouts_first(target):
    run = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True,
                         check=True)
    lines = run.stdout.splitlines()
    first = next(index for index, line in enumerate(lines)
                 if "signoff sim" in line or "habsram.crossings" in line)
    for layout in LAYOUTS:
        assert any(f"layout/{layout}.tcl" in line for line in lines[:first]), (target, layout)
