import os

import pytest

from habsram import function, ngspice

RC = """* rc with a controlled sink
v1 a 0 PWL(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
g1 b 0 a 0 0
.end
"""


def final_b(session, folder, gain, name):
    session.batch([f"alter g1 gain={gain}", "tran 10p 2n", "set wr_vecnames",
                   f"wrdata {name} v(b)", "destroy all"])
    table = function.read_table(os.path.join(folder, name))
    return table["v(b)"][-1]


def test_a_session_keeps_its_circuit_across_runs(tmp_path):
    folder = str(tmp_path)
    session = ngspice.Session(RC, folder, "rc")
    try:
        open_value = final_b(session, folder, 0, "open.dat")
        # a sink of 1 mS against 1 kOhm takes all the current that r1 brings
        sunk_value = final_b(session, folder, 1e-3, "sunk.dat")
    finally:
        session.close()
    assert open_value > 0.5
    assert abs(sunk_value) < 1e-6
    assert "alter g1 gain=0.001" in (tmp_path / "rc.log").read_text()


def test_an_unknown_command_fails_the_batch(tmp_path):
    session = ngspice.Session(RC, str(tmp_path), "rc")
    with pytest.raises(ngspice.SimulationError, match="no such command"):
        session.batch(["no_command_of_ngspice"])
    assert session.process.poll() is not None


def test_an_error_in_a_run_fails_the_batch(tmp_path):
    session = ngspice.Session(RC, str(tmp_path), "rc")
    with pytest.raises(ngspice.SimulationError):
        session.batch(["alter nodevice gain=1"])
    assert session.process.poll() is not None


def test_a_batch_over_its_time_fails(tmp_path):
    session = ngspice.Session(RC, str(tmp_path), "rc", timeout=2)
    with pytest.raises(ngspice.SimulationError, match="took over 2 s"):
        session.batch(["tran 0.01p 1u 0 0.01p"])
    assert session.process.poll() is not None


def test_a_command_that_names_a_fatal_word_is_no_error(tmp_path):
    # the deck's name holds "error", and ngspice repeats the source command
    session = ngspice.Session(RC, str(tmp_path), "error_free")
    try:
        printed = session.batch(["echo done"])
    finally:
        session.close()
    assert "done" in printed
