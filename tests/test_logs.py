import pytest

from habsram import ngspice

GOOD = """Circuit: * critical charge strike
No. of Data Rows : 120
struck_final = 1.799000e+00
other_final = 2.100000e-03
"""


def test_reads_required_measures():
    values = ngspice.measures(GOOD, ["struck_final", "other_final"])
    assert values == {"struck_final": 1.799, "other_final": 0.0021}


def test_missing_log_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no log"):
        ngspice.read_log(str(tmp_path / "absent.log"))


def test_empty_log_fails(tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("\n")
    with pytest.raises(ngspice.SimulationError, match="empty"):
        ngspice.read_log(str(path))


def test_garbled_log_fails():
    garbled = "Circuit: * critical charge strike\nstruck_final = 1.79x\nother_fi\x00"
    with pytest.raises(ngspice.SimulationError, match="not read"):
        ngspice.measures(garbled, ["struck_final", "other_final"])


def test_failed_measure_fails():
    log = GOOD.replace("other_final = 2.100000e-03", "Error: &other_end: no such variable.\nother_final = ")
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures(log, ["struck_final", "other_final"])


def test_aborted_log_fails():
    log = GOOD + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\nsimulation aborted\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures(log, ["struck_final", "other_final"])


def test_contradicting_values_fail():
    log = GOOD + "struck_final = 0.1\n"
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.measures(log, ["struck_final", "other_final"])
