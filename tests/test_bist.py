import pytest

from habsram import bist

BENCH = """habsram16: access 5.0000 ns, critical charge 17.000 fC (q = 1), 17.000 fC (q = 0), from x.txt
fault clean: reference pass, controller pass, agree
fault stuck_at_0_w0_b0: reference fail at word 0 data 0xfffe, controller fail at word 0 data 0xfffe, agree
fault idempotent_up_1_w8_b2_to_w1_b15: reference fail at word 1 data 0x8000, controller fail at word 1 data 0xd555, disagree
fault idempotent_up_1_w6_b2_to_w6_b4: reference pass (listed miss), controller pass, agree
fault stuck_open_w9: reference fail at word 9 data 0x0000, controller fail at word 9 data 0x0000, agree
fault decoder_a2_reaches_w11: reference fail at word 2 data 0xffff, controller fail at word 2 data 0xffff, agree
faults_found = 4
faults_missed = 1
missed faults: idempotent_up_1_w6_b2_to_w6_b4
failures = 1
tb/march_bench.sv:554: $finish called at 773660000 (1ps)
"""

RESET = """habsram16: access 5.0000 ns, critical charge 17.000 fC (q = 1), 17.000 fC (q = 0), from x.txt
unknown at cycle 2 rising edge: fail_data mem_din
test passed after 487 cycles, 976 output checks
unknown_outputs = 2
"""


def test_bench_log_reads():
    assert bist.parse_bench(BENCH) == 1


def test_bench_without_summary_fails():
    log = BENCH.replace("failures = 1\n", "")
    with pytest.raises(bist.BenchError, match="no failures"):
        bist.parse_bench(log)


def test_bench_cut_short_fails():
    log = BENCH[: BENCH.index("faults_found")]
    with pytest.raises(bist.BenchError):
        bist.parse_bench(log)


@pytest.mark.parametrize("old, new", [
    ("failures = 1", "failures = 1x"),
    ("failures = 1", "failures = -1"),
    ("faults_missed = 1", "faults_missed =1"),
    (", disagree\n", ", disagr\n"),
    ("fault clean: reference pass", "fault clean reference pass"),
    ("missed faults: idempotent", "missed faults idempotent"),
])
def test_bench_garbled_line_fails(old, new):
    with pytest.raises(bist.BenchError, match="unreadable"):
        bist.parse_bench(BENCH.replace(old, new))


def test_bench_failures_must_match_the_cases():
    with pytest.raises(bist.BenchError, match="disagreeing"):
        bist.parse_bench(BENCH.replace("failures = 1", "failures = 0"))


def test_bench_dropped_case_fails():
    log = BENCH.replace("fault stuck_at_0_w0_b0: reference fail at word 0 data 0xfffe, "
                        "controller fail at word 0 data 0xfffe, agree\n", "")
    with pytest.raises(bist.BenchError, match="cases"):
        bist.parse_bench(log)


def test_bench_summary_twice_fails():
    with pytest.raises(bist.BenchError, match="twice"):
        bist.parse_bench(BENCH + "failures = 0\n")


def test_reset_log_reads():
    assert bist.parse_reset(RESET) == 2


def test_reset_without_summary_fails():
    with pytest.raises(bist.BenchError, match="no unknown_outputs"):
        bist.parse_reset(RESET.replace("unknown_outputs = 2\n", ""))


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 2", "unknown_outputs = two"),
    ("test passed after 487 cycles", "test passed after cycles"),
    ("rising edge: fail_data", "rising edge fail_data"),
])
def test_reset_garbled_line_fails(old, new):
    with pytest.raises(bist.BenchError, match="unreadable"):
        bist.parse_reset(RESET.replace(old, new))


def test_reset_count_without_lines_fails():
    log = RESET.replace("unknown at cycle 2 rising edge: fail_data mem_din\n", "")
    with pytest.raises(bist.BenchError, match="unknown lines"):
        bist.parse_reset(log)


def test_reset_without_run_fails():
    with pytest.raises(bist.BenchError, match="test lines"):
        bist.parse_reset(RESET.replace("test passed after 487 cycles, 976 output checks\n", ""))


def test_failed_run_fails(tmp_path):
    with pytest.raises(bist.BenchError, match="exited with 1"):
        bist.run(["false"], str(tmp_path), "false.log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(bist.BenchError, match="nokit_simulator"):
        bist.run(["nokit_simulator"], str(tmp_path), "missing.log")


def test_bench_missed_name_must_be_a_case():
    log = BENCH.replace("missed faults: idempotent_up_1_w6_b2_to_w6_b4", "missed faults: stuck_open_w3")
    with pytest.raises(bist.BenchError, match="do not match"):
        bist.parse_bench(log)
