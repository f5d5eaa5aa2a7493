import os

import pytest

from habsram import aging, kit, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def aged_delvto(corner, seed, folder):
    instances = ["xcell.xleft.xpu", "xcell.xright.xpu"]
    deck = "\n".join(
        [
            "* aging shift check",
            kit.model_header(corner, seed=seed),
            f".include {ROOT}/cells/bitcell_half.spice",
            f".include {ROOT}/cells/bitcell.spice",
            "xcell bl blb wl vdd 0 bitcell",
            "vdd vdd 0 {vdd}",
            "vbl bl 0 {vdd}",
            "vblb blb 0 {vdd}",
            "vwl wl 0 0",
            ".control",
            "op",
            *aging.age_lines(instances[:1]),
            "op",
            "let aged_left = " + aging.delvto_ref(instances[0]),
            "let other_right = " + aging.delvto_ref(instances[1]),
            'echo "fresh_left = $&op1.fresh_delvto_0"',
            'echo "aged_left = $&aged_left"',
            'echo "other_right = $&other_right"',
            ".endc",
            ".end",
            "",
        ]
    )
    log = ngspice.run(deck, folder, f"aging_{corner}")
    return ngspice.measures(log, ["fresh_left", "aged_left", "other_right"])


@pytest.mark.parametrize("corner", ["fnsp_hot", "snfp_cold"])
def test_shift_adds_to_kit_delvto(corner, tmp_path):
    values = aged_delvto(corner, 7, str(tmp_path))
    # The kit's own value (corner and mismatch draw) is kept under the shift.
    assert abs(values["fresh_left"]) > 0.005
    assert values["aged_left"] - values["fresh_left"] == pytest.approx(-aging.SHIFT_V, abs=0.001)
    assert values["other_right"] != pytest.approx(values["aged_left"], abs=0.001)
