import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "habsram16.sv")
CASES = os.path.join(ROOT, "tests", "cases")

WORDS = 16
WRITTEN = 0x00FF


def compile_bench(folder, top):
    image = str(folder / f"{top}.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image, MODEL,
                    os.path.join(ROOT, "tb", f"{top}.sv")], check=True)
    return image


def simulate(image, parameters=None):
    command = ["vvp", "-n", image]
    if parameters is not None:
        command.append(f"+habsram16_params={parameters}")
    return subprocess.run(command, capture_output=True, text=True)


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def strike_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("strike"), "model_strike")


@pytest.fixture(scope="module")
def timing_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("timing"), "model_timing")


def words_read(output):
    found = dict(re.findall(r"^word (\d+) = 0x([0-9a-fA-F]{4})$", output, re.M))
    assert len(found) == WORDS, output
    return {int(address): int(value, 16) for address, value in found.items()}


# The bench strikes word 2 bit 0, which holds 1, and word 9 bit 12, which holds 0, with 15 fC.
@pytest.mark.parametrize("parameters, flipped, held", [
    ("habsram16_params_q1_10_q0_20.txt", (2, 0), (9, 12)),
    ("habsram16_params_q1_20_q0_10.txt", (9, 12), (2, 0)),
])
def test_strike_flips_only_the_weaker_state(strike_bench, parameters, flipped, held):
    result = simulate(strike_bench, case(parameters))
    assert result.returncode == 0, result.stdout + result.stderr

    expected = {address: WRITTEN for address in range(WORDS)}
    expected[flipped[0]] ^= 1 << flipped[1]
    assert words_read(result.stdout) == expected

    assert re.search(rf"on word {flipped[0]} bit {flipped[1]} \(q = \d, critical charge 10\.000 fC\) flips it",
                     result.stdout)
    assert re.search(rf"on word {held[0]} bit {held[1]} \(q = \d, critical charge 20\.000 fC\) is held",
                     result.stdout)


@pytest.mark.parametrize("parameters", [
    None,
    "absent_params.txt",
    "habsram16_params_no_q0.txt",
    "habsram16_params_empty_value.txt",
])
def test_model_stops_without_parameters(timing_bench, parameters):
    result = simulate(timing_bench, None if parameters is None else case(parameters))
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert "read word" not in result.stdout


@pytest.mark.parametrize("parameters, access_ns", [
    ("habsram16_params_stated.txt", 5.0),
    ("habsram16_params_access_3p25.txt", 3.25),
])
def test_dout_moves_access_after_a_read_and_holds(timing_bench, parameters, access_ns):
    result = simulate(timing_bench, case(parameters))
    assert result.returncode == 0, result.stdout + result.stderr

    reads = [float(at) for at in re.findall(r"^read word \d+ at ([0-9.]+) ns$", result.stdout, re.M)]
    writes = [float(at) for at in re.findall(r"^write word \d+ at ([0-9.]+) ns$", result.stdout, re.M)]
    moves = re.findall(r"^dout 0x([0-9a-fA-F]{4}) at ([0-9.]+) ns$", result.stdout, re.M)
    assert len(reads) == 2 and len(writes) == 5

    # each read moves dout once, to the word last written there, and writes leave it
    assert [int(word, 16) for word, _ in moves] == [0x1234, 0x0F0F]
    assert [float(at) for _, at in moves] == pytest.approx([at + access_ns for at in reads], abs=1e-3)
    assert any(reads[0] < at < reads[1] for at in writes)
    assert any(at > reads[1] for at in writes)
