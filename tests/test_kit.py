import pytest

from habsram import kit


def test_corners_come_from_the_lock():
    table = kit.corners()
    assert set(table) == {"tt", "ss_cold", "ff_hot", "fnsp_hot", "snfp_cold"}
    assert table["ss_cold"] == ("ss", 1.62, -40.0, "high")
    assert table["ff_hot"] == ("ff", 1.98, 125.0, "low")
    # The kit's sf section is fast N and slow P, so fnsp_hot takes it.
    assert table["fnsp_hot"][0] == "sf"
    assert table["snfp_cold"][0] == "fs"


def test_header_follows_the_lock(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "hot"\nprocess = "ff"\nvdd = 1.7\ntemp = 99\nres = "low"\n')
    text = kit.model_header("hot", path=str(limits))
    assert ".temp 99.0" in text
    assert ".param vdd=1.7" in text
    assert "parameters_fet_ff.spice" in text
    assert "res_low__cap_low.spice" in text


def test_missing_limits_fail(tmp_path):
    with pytest.raises(RuntimeError):
        kit.corners(str(tmp_path / "none.toml"))


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = \n')
    with pytest.raises(RuntimeError):
        kit.corners(str(limits))


def test_corner_without_process_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(RuntimeError, match="lacks"):
        kit.corners(str(limits))


def test_unknown_corner_fails():
    with pytest.raises(RuntimeError, match="no corner"):
        kit.model_header("nokit_corner")
