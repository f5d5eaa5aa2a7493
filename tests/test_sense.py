import math
import os
import re

import pytest

from habsram import function, ngspice, sense
from habsram.sense import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
PICO = 1e-12
NANO = 1e-9
MILLI = 1e-3


# Mismatch draws
def kit_header(folder, seed=1):
    """The header of tt sample 1 from a signoff run folder, pointed at this machine's kit."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the kit's models"
    with open(os.path.join(CASES, "sense_header_tt.spice")) as handle:
        text = handle.read()
    text = text.replace("/opt/pdk/", root.rstrip("/") + "/")
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    path = os.path.join(folder, f"header_seed{seed}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


SENSE_PAIR = [
    "xsense_out out outb tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "xsense_outb outb out tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "xpull_out out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
]
PAIR_DEVICES = ["m.xsense_out.msky130_fd_pr__nfet_01v8", "m.xsense_outb.msky130_fd_pr__nfet_01v8",
                "m.xpull_out.msky130_fd_pr__pfet_01v8"]
OTHER = "xother vdd outb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"


def draws(folder, name, header, instances):
    """Printed delvto of the pair and the operating-point threshold of its first device."""
    deck = "\n".join([
        "* mismatch draw",
        f".include {header}",
        *instances,
        "vdd vdd 0 {vdd}",
        "vout out 0 0.9",
        "voutb outb 0 0.9",
        "vtail tail 0 0",
        ".control",
        *sense.threshold_lines(PAIR_DEVICES),
        "op",
        f"print @{PAIR_DEVICES[0]}[vth]",
        ".endc",
        ".end",
        "",
    ])
    log = ngspice.run(deck, folder, name)
    ngspice.measures(log, [])
    found = sense.thresholds(log, PAIR_DEVICES)
    match = re.search(rf"^@{re.escape(PAIR_DEVICES[0])}\[vth\]\s*=\s*(\S+)", log, re.M)
    assert match, "no threshold printed"
    found["vth"] = float(match.group(1))
    return found


def test_two_processes_with_one_header_draw_the_same_mismatch(tmp_path):
    header = kit_header(str(tmp_path))
    first = draws(str(tmp_path), "first", header, SENSE_PAIR)
    second = draws(str(tmp_path), "second", header, SENSE_PAIR)
    assert first == second
    assert first[PAIR_DEVICES[0]] != first[PAIR_DEVICES[1]]


def test_devices_placed_first_keep_their_draws(tmp_path):
    header = kit_header(str(tmp_path))
    alone = draws(str(tmp_path), "alone", header, SENSE_PAIR)
    followed = draws(str(tmp_path), "followed", header, SENSE_PAIR + [OTHER])
    preceded = draws(str(tmp_path), "preceded", header, [OTHER] + SENSE_PAIR)
    assert followed == alone
    assert preceded[PAIR_DEVICES[0]] != alone[PAIR_DEVICES[0]]


def test_another_seed_draws_another_mismatch(tmp_path):
    one = draws(str(tmp_path), "one", kit_header(str(tmp_path), 1), SENSE_PAIR)
    two = draws(str(tmp_path), "two", kit_header(str(tmp_path), 2), SENSE_PAIR)
    assert one[PAIR_DEVICES[0]] != two[PAIR_DEVICES[0]]


def test_thresholds_must_all_be_printed():
    log = "@m.xa.msky130_fd_pr__nfet_01v8[delvto] = -1.2e-02\n"
    assert sense.thresholds(log, ["m.xa.msky130_fd_pr__nfet_01v8"]) == {
        "m.xa.msky130_fd_pr__nfet_01v8": -1.2e-02}
    with pytest.raises(BenchError, match="m.xb"):
        sense.thresholds(log, ["m.xa.msky130_fd_pr__nfet_01v8", "m.xb.msky130_fd_pr__nfet_01v8"])


def test_another_sample_is_refused():
    read = {"m.xa.m1": 0.01, "m.xb.m1": -0.02}
    sense.same_sample(read, dict(read), "trial01")
    with pytest.raises(BenchError, match="not one sample"):
        sense.same_sample(read, {"m.xa.m1": 0.01, "m.xb.m1": -0.021}, "trial01")


# Netlist
SLICE_KIT_CELLS = ["buf_2", "buf_6", "buf_8", "clkbuf_16", "clkinv_8", "dfrtp_1", "dfxtp_1",
                   "dfxtp_2", "inv_1", "inv_2", "inv_6", "nand2_4", "nand3_1", "nor2_1", "nor2_2",
                   "nor2_4", "nor3_2", "o21ai_2"]


def kit_cells_with_areas():
    """The slice's kit cells as the kit's SPICE gives them, with junction areas typed onto each
    device, standing in for the extracted cells that signoff lists beside the column."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the kit's cells"
    with open(os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                           "sky130_fd_sc_hd.spice")) as handle:
        text = handle.read()
    parts = []
    for name in SLICE_KIT_CELLS:
        match = re.search(rf"^\.subckt sky130_fd_sc_hd__{name} .*?^\.ends", text, re.M | re.S)
        parts.append(re.sub(r"^(X\S+ .* sky130_fd_pr__\S+ .*)$", r"\1 ad=0.1 as=0.1 pd=1 ps=1",
                            match.group(0), flags=re.M))
    return "\n".join(parts) + "\n"


def listed(folder, column_text):
    """A listed netlist: the column and the kit cells with their junction areas."""
    path = os.path.join(folder, "listed.spice")
    with open(path, "w") as handle:
        handle.write(column_text + "\n" + kit_cells_with_areas())
    return path


def schematic_column(folder):
    parts = ["bitcell_half", "bitcell", "precharge", "sense_amp", "write_driver", "column"]
    text = ""
    for part in parts:
        with open(os.path.join(ROOT, "cells", f"{part}.spice")) as source:
            text += source.read() + "\n"
    return listed(folder, text)


def test_trial_devices_cover_the_column_and_its_gating(tmp_path):
    library = sense.Library(schematic_column(str(tmp_path)), str(tmp_path))
    devices = library.devices
    assert len(devices) == len(set(devices))
    assert "m.xcol.xcell0.xleft.xpg.msky130_fd_pr__nfet_01v8" in devices
    assert "m.xcol.xsense.xsense_out.msky130_fd_pr__nfet_01v8" in devices
    # eight devices a cell: two inverters, two access devices and two storage capacitors
    assert sum(device.startswith("m.xcol.") for device in devices) == 16 * 8 + 3 + 7 + 11
    assert any(device.startswith("m.xlatch_n.") for device in devices)


def test_flat_column_devices_are_found_by_instance(tmp_path):
    flat = "\n".join([
        ".subckt column " + " ".join(sense.COLUMN_PORTS),
        "X0 xcell0_q wl0 bl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
        "X1 sa_out sa_outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        ".ends",
    ])
    library = sense.Library(listed(str(tmp_path), flat), str(tmp_path))
    assert library.devices[:2] == ["m.xcol.x0.msky130_fd_pr__nfet_01v8",
                                   "m.xcol.x1.msky130_fd_pr__pfet_01v8"]
    assert ".subckt bitcell " in open(library.path).read()


def test_column_with_other_ports_is_refused(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text(".subckt column bl blb wl0 vdd vss\n.ends\n")
    with pytest.raises(BenchError, match="column ports"):
        sense.Library(str(path), str(tmp_path))


def test_slice_refuses_kit_cells_that_are_missing_or_without_junction_areas(tmp_path):
    with open(schematic_column(str(tmp_path))) as handle:
        text = handle.read()
    column_only = tmp_path / "column_only.spice"
    column_only.write_text(text.split(".subckt sky130_fd_sc_hd__")[0])
    with pytest.raises(BenchError, match="not in the listed netlist"):
        sense.Library(str(column_only), str(tmp_path))
    plain = tmp_path / "plain.spice"
    plain.write_text(text.replace(" ad=0.1 as=0.1 pd=1 ps=1", ""))
    with pytest.raises(BenchError, match="no junction areas"):
        sense.Library(str(plain), str(tmp_path))


def test_trial_nets_cover_the_column_and_its_gating(tmp_path):
    library = sense.Library(schematic_column(str(tmp_path)), str(tmp_path))
    state = library.state
    assert len(state) == len(set(state))
    for net in ("bl", "blb", "sa_out", "sa_outb", "latch", "latch_n", "sense_enable_n",
                "xcol.xsense.tail", "xcol.xcell0.q", "xcol.xwrite.bl_stack"):
        assert net in state
    for driven in sense.DRIVEN + ["wl0", "vdd", "0", "xcol.vdd", "xcol.xsense.vdd"]:
        assert driven not in state


def test_flat_column_nets_are_found_by_name(tmp_path):
    flat = "\n".join([
        ".subckt column " + " ".join(sense.COLUMN_PORTS),
        "X0 xcell0_q wl0 bl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
        "Cw1 xcell0_q xsense_tail 1e-16",
        ".ends",
    ])
    library = sense.Library(listed(str(tmp_path), flat), str(tmp_path))
    assert "xcol.xcell0_q" in library.state
    assert "xcol.xsense_tail" in library.state
    assert "xcol.bl" not in library.state


# Written tables
class Wave:
    """Piecewise-linear waveform from (time, value) corners."""

    def __init__(self, *corners):
        self.corners = corners

    def __call__(self, at):
        if at <= self.corners[0][0]:
            return self.corners[0][1]
        for (t0, v0), (t1, v1) in zip(self.corners, self.corners[1:]):
            if at <= t1:
                return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
        return self.corners[-1][1]


def written_table(folder, name, waves, stop, step=5 * PICO):
    path = os.path.join(folder, name)
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({key})" for key in names]) + "\n")
        for index in range(int(round(stop / step)) + 1):
            at = index * step
            handle.write(" ".join(f"{value:.9e}" for value in
                                  [at] + [waves[key](at) for key in names]) + "\n")
    return function.read_table(path)


CLOCK = sense.CLOCK_AT
RELEASE = CLOCK + 0.6 * NANO
SENSE = CLOCK + 1.2 * NANO
LOW = Wave((0, 0.0))


def read_waves(**changes):
    """A read of a cell that pulls bl low: blb stays up and the latch decides for blb."""
    high = Wave((0, VDD))
    waves = {
        "vdd": high, "clk": Wave((0, 0), (CLOCK + 50 * PICO, 0), (CLOCK + 100 * PICO, VDD)),
        "wl_enable": Wave((0, 0), (CLOCK + 0.5 * NANO, 0), (CLOCK + 0.55 * NANO, VDD)),
        "dummy_wl": Wave((0, 0), (CLOCK + 0.7 * NANO, 0), (CLOCK + 0.75 * NANO, VDD)),
        "precharge_n": Wave((0, 0), (RELEASE - 25 * PICO, 0), (RELEASE + 25 * PICO, VDD)),
        "sense_enable": Wave((0, 0), (SENSE - 25 * PICO, 0), (SENSE + 25 * PICO, VDD)),
        "write_enable": LOW, "data0": LOW,
        "wl0": Wave((0, 0), (CLOCK + 0.8 * NANO, 0), (CLOCK + 0.85 * NANO, VDD)),
        "bl": Wave((0, VDD), (CLOCK + 0.85 * NANO, VDD), (SENSE, 0.3)),
        "blb": high,
        "sa_out": Wave((0, VDD), (CLOCK + 0.85 * NANO, VDD), (SENSE, 0.6),
                       (SENSE + 0.1 * NANO, 0.0)),
        "sa_outb": high,
    }
    waves.update(changes)
    return waves


def good_read(folder):
    table = written_table(folder, "read.dat", read_waves(), CLOCK + 2 * NANO)
    return sense.read_result(table, VDD, CLOCK)


def test_read_gives_split_direction_and_window(tmp_path):
    read = good_read(str(tmp_path))
    assert read.sense == pytest.approx(SENSE, abs=1 * PICO)
    assert read.release == pytest.approx(RELEASE, abs=1 * PICO)
    assert read.split == pytest.approx(0.3 - VDD, abs=2 * MILLI)
    assert read.direction == -1
    assert (read.sunk(), read.held()) == ("bl", "blb")
    assert read.window() == pytest.approx((RELEASE + sense.SINK_DELAY, SENSE - sense.SINK_LEAD))


@pytest.mark.parametrize("changes, message", [
    ({"dummy_wl": Wave((0, VDD))}, "still busy from its start"),
    ({"blb": Wave((0, 1.5))}, "not precharged"),
    ({"sa_out": Wave((0, VDD), (SENSE, 1.3), (SENSE + 0.5 * NANO, 1.2))}, "did not resolve"),
    ({"bl": Wave((0, VDD)), "blb": Wave((0, VDD), (CLOCK + 0.85 * NANO, VDD), (SENSE, 1.7))},
     "against its own split"),
    ({"sense_enable": Wave((0, 0), (SENSE - 25 * PICO, 0), (SENSE + 25 * PICO, VDD),
                           (SENSE + 100 * PICO, 0))}, "fell before the decision"),
    ({"write_enable": Wave((0, 0), (CLOCK + 0.5 * NANO, 0), (CLOCK + 0.6 * NANO, VDD))},
     "write_enable rose"),
    ({"sense_enable": LOW}, "never rises"),
])
def test_bad_reads_fail(tmp_path, changes, message):
    table = written_table(str(tmp_path), "read.dat", read_waves(**changes), CLOCK + 2 * NANO)
    with pytest.raises(BenchError, match=message):
        sense.read_result(table, VDD, CLOCK)


def trial_waves(read, drop=0.0, held_drop=0.0, wordline=LOW, decided=0.5):
    """A trial after good_read: the sink pulls bl by drop over the window, sa_out wins."""
    sink_on, sink_off = read.window()
    level = 1.85
    return {
        "wl0": wordline,
        "sense_enable": Wave((0, 0), (SENSE - 25 * PICO, 0), (SENSE + 25 * PICO, VDD)),
        "bl": Wave((0, level), (sink_on, level), (sink_off, level - drop)),
        "blb": Wave((0, level), (sink_on, level), (sink_off, level - held_drop)),
        "sa_out": Wave((0, level), (SENSE, level), (SENSE + 0.15 * NANO, level / 2 + decided / 2)),
        "sa_outb": Wave((0, level), (SENSE, level), (SENSE + 0.15 * NANO, level / 2 - decided / 2)),
    }


def trial_table(folder, name, read, **options):
    return written_table(folder, name, trial_waves(read, **options), read.stop() + 10 * PICO)


def test_trial_outcome_is_taken_along_the_read(tmp_path):
    read = good_read(str(tmp_path))
    reference = trial_table(str(tmp_path), "zero.dat", read)
    zero = sense.trial_result(reference, VDD, read, 0.0)
    assert zero.split == pytest.approx(0.0, abs=0.1 * MILLI)
    assert zero.output == pytest.approx(-0.5, abs=1 * MILLI)

    sink_on, sink_off = read.window()
    drop = 30 * MILLI
    current = drop * 40e-15 / (sink_off - sink_on)
    table = trial_table(str(tmp_path), "sink.dat", read, drop=drop, held_drop=2 * MILLI)
    outcome = sense.trial_result(table, VDD, read, current, reference)
    assert outcome.split == pytest.approx(drop - 2 * MILLI, abs=0.1 * MILLI)


@pytest.mark.parametrize("options, current_share, message", [
    ({"wordline": Wave((0, 0), (SENSE - 0.3 * NANO, 0), (SENSE - 0.25 * NANO, VDD))}, 1.0,
     "wordline reached"),
    ({"drop": 0.3}, 1.0, "moved .* for a sink"),
    ({"drop": 30 * MILLI, "held_drop": 20 * MILLI}, 1.0, "blb moved"),
    ({"drop": 30 * MILLI}, -1.0, "moved .* for a sink"),
])
def test_trials_that_do_not_prove_the_cell_off_fail(tmp_path, options, current_share, message):
    read = good_read(str(tmp_path))
    reference = trial_table(str(tmp_path), "zero.dat", read)
    sink_on, sink_off = read.window()
    current = current_share * 30 * MILLI * 40e-15 / (sink_off - sink_on)
    table = trial_table(str(tmp_path), "sink.dat", read, **options)
    with pytest.raises(BenchError, match=message):
        sense.trial_result(table, VDD, read, current, reference)


def test_zero_sink_trial_with_a_cell_on_fails(tmp_path):
    read = good_read(str(tmp_path))
    table = trial_table(str(tmp_path), "zero.dat", read, drop=40 * MILLI)
    with pytest.raises(BenchError, match="read cell is not off"):
        sense.trial_result(table, VDD, read, 0.0)


def test_trial_that_ends_early_fails(tmp_path):
    read = good_read(str(tmp_path))
    table = written_table(str(tmp_path), "short.dat", trial_waves(read), read.sense)
    with pytest.raises(BenchError, match="ends at"):
        sense.trial_result(table, VDD, read, 0.0)


def test_sources_follow_the_read_within_tolerance():
    time = [index * PICO for index in range(2001)]
    wave = Wave((0, 0), (0.5 * NANO, 0), (0.55 * NANO, VDD), (1.5 * NANO, VDD), (1.6 * NANO, 0.2))
    values = [wave(at) + 1e-4 * math.sin(at / (7 * PICO)) for at in time]
    points = [float(word) for word in sense.source_points(time, values, 1.8 * NANO).split()]
    kept_time, kept_value = points[0::2], points[1::2]
    assert len(kept_time) < 30
    assert kept_time[-1] >= 1.8 * NANO
    for at, value in zip(time[:1800], values[:1800]):
        assert function.value_at(kept_time, kept_value, at + 1e-18) == pytest.approx(
            value, abs=sense.SOURCE_TOLERANCE * 1.01)
    with pytest.raises(BenchError, match="before the trial"):
        sense.source_points(time, values, 3 * NANO)


def test_trial_starts_from_the_read_state(tmp_path):
    library = sense.Library(schematic_column(str(tmp_path)), str(tmp_path))
    read = good_read(str(tmp_path))
    read.state = {"bl": 1.8, "xcol.xsense.tail": 0.7}
    trials = sense.Trials("bl")
    deck = trials.deck("header.spice", library, read)
    start = read.start()
    assert start == pytest.approx(CLOCK - sense.IDLE_BEFORE)
    assert ".ic v(xcol.xsense.tail)=7.000000e-01" in deck
    assert "vdd vdd 0 {vdd}" in deck
    for name in sense.DRIVEN:
        points = re.search(rf"^v{name} {name} 0 PWL\(([^)]*)\)", deck, re.M).group(1).split()
        assert float(points[0]) == 0.0
    window = re.search(r"^vsink_window sink_window 0 PWL\(([^)]*)\)", deck, re.M).group(1).split()
    assert float(window[2]) == pytest.approx(read.window()[0] - start)
    assert float(window[5]) == 1.0
    assert "gsink_bl bl 0 sink_window 0 0" in deck
    assert "gsink_blb blb 0 sink_window 0 0" in deck
    assert ".control" not in deck
    commands = trials.commands(1e-6, read, "trial01.dat")
    assert commands[0] == "alter gsink_bl gain=1.000000000e-06"
    stop = re.search(r"^tran \S+ (\S+)", "\n".join(commands), re.M).group(1)
    assert float(stop) == pytest.approx(read.stop() - start, abs=1e-15)


def test_read_state_must_hold_every_net(tmp_path):
    path = tmp_path / "state.dat"
    path.write_text("time v(bl)\n0 1.8\n1e-9 1.8\n")
    assert sense.state_at(str(path), ["bl"], 0.5e-9) == {"bl": pytest.approx(1.8)}
    with pytest.raises(BenchError, match="xcol.xsense.tail"):
        sense.state_at(str(path), ["bl", "xcol.xsense.tail"], 0.5e-9)
    with pytest.raises(BenchError, match="no waveform table"):
        sense.state_at(str(tmp_path / "none.dat"), ["bl"], 0.5e-9)


def test_sources_from_a_start_begin_at_the_read_value():
    time = [index * PICO for index in range(2001)]
    wave = Wave((0, 0), (0.5 * NANO, 0), (0.55 * NANO, VDD), (1.5 * NANO, VDD), (1.6 * NANO, 0.2))
    values = [wave(at) for at in time]
    start = 0.4 * NANO + 0.5 * PICO
    points = [float(word) for word in
              sense.source_points(time, values, 1.8 * NANO, start).split()]
    kept_time, kept_value = points[0::2], points[1::2]
    assert kept_time[0] == 0.0 and kept_value[0] == pytest.approx(0.0)
    assert kept_time[-1] >= 1.8 * NANO - start
    for at in time[401:1800]:
        assert function.value_at(kept_time, kept_value, at - start + 1e-18) == pytest.approx(
            wave(at), abs=sense.SOURCE_TOLERANCE * 1.01)


# Search
class FakeLatch:
    """Split from the sink over a 40 fF bitline, output saturating 30 mV/mV about the offset."""

    def __init__(self, offset, start=2 * MILLI, gain=30.0, width=0.44 * NANO):
        self.offset = offset
        self.start = start
        self.gain = gain
        self.width = width
        self.currents = []

    def __call__(self, current):
        self.currents.append(current)
        split = self.start + current * self.width / 40e-15
        output = VDD * math.tanh(self.gain * (split - self.offset) / VDD)
        return sense.Outcome(current, split, output)


FIRST = sense.FIRST_SPLIT * 40e-15 / (0.44 * NANO)


@pytest.mark.parametrize("offset_mv", [-56.0, -21.3, -11.8, -0.4, 0.0, 2.0, 7.7, 19.9, 48.0])
@pytest.mark.parametrize("gain", [3.0, 30.0])
def test_search_closes_on_the_flip(offset_mv, gain):
    latch = FakeLatch(offset_mv * MILLI, gain=gain)
    offset, count = sense.find_offset(latch, FIRST)
    assert offset == pytest.approx(offset_mv * MILLI, abs=sense.CLOSE / 2)
    assert count == len(latch.currents) <= 8
    assert latch.currents[0] == 0.0


def test_search_beyond_the_widest_split_fails():
    with pytest.raises(BenchError, match="no decision change"):
        sense.find_offset(FakeLatch(0.5), FIRST)


def test_search_that_does_not_close_fails():
    with pytest.raises(BenchError, match="did not close"):
        sense.find_offset(FakeLatch(-11.8 * MILLI), FIRST, most=3)


def test_latch_that_falls_with_the_split_fails():
    def backwards(current):
        split = -current * 0.44 * NANO / 40e-15
        return sense.Outcome(current, split, VDD * math.tanh(30 * (split - 0.01) / VDD))

    with pytest.raises(BenchError):
        sense.find_offset(backwards, FIRST)


def test_search_passes_run_errors_on():
    def broken(current):
        raise ngspice.SimulationError("timestep too small")

    with pytest.raises(ngspice.SimulationError):
        sense.find_offset(broken, FIRST)


# Stored cells
HOLD = re.compile(r"^bhold\d+ (\S+) 0 I = v\(hold_start\) \* 1m \* \(v\(\1\) - (\S+)\)$")


def held_levels(lines):
    """{node: level} of the hold sources among lines; every bhold line must parse."""
    levels = {}
    for line in lines:
        if line.startswith("bhold"):
            match = HOLD.match(line)
            assert match, line
            levels[match.group(1)] = match.group(2)
    assert "vhold_start hold_start 0 PWL(0 1 10p 1 100p 0)" in lines
    return levels


def test_stored_cells_on_the_schematic_column(tmp_path):
    library = sense.Library(schematic_column(str(tmp_path)), str(tmp_path))
    lines = sense.stored_lines(library)
    levels = held_levels(lines)
    # 16 cells of the column, 15 on the row, q and qb each, and the latch pair
    assert len(levels) == 2 * (16 + 15) + 2
    assert levels["xcol.xcell0.q"] == "0" and levels["xcol.xcell0.qb"] == "{vdd}"
    assert levels["xcol.xcell1.q"] == "{vdd}" and levels["xcol.xcell1.qb"] == "0"
    assert levels["xrow1.q"] == "{vdd}" and levels["xrow1.qb"] == "0"
    assert levels["xrow2.q"] == "0" and levels["xrow2.qb"] == "{vdd}"


def test_stored_cells_on_the_flat_column(tmp_path):
    with open(os.path.join(CASES, "sense_column_flat.spice")) as handle:
        library = sense.Library(listed(str(tmp_path), handle.read()), str(tmp_path))
    lines = sense.stored_lines(library)
    levels = held_levels(lines)
    assert levels["xcol.xcell0_q"] == "0" and levels["xcol.xcell0_qb"] == "{vdd}"
    assert levels["xcol.xcell15_q"] == "{vdd}" and levels["xcol.xcell15_qb"] == "0"
    deck = sense.read_deck("header.spice", library)
    assert "\n".join(lines) in deck
    assert re.search(r"^vdd vdd 0 \{vdd\}$", deck, re.M)
    assert levels["latch"] == "0" and levels["latch_n"] == "{vdd}"
    # nothing is held by .ic or .nodeset, whose cost grows with the deck
    assert not re.search(r"^\.(ic|nodeset)\b", deck, re.M)
    # the read writes every held node, so check_stored can judge it
    wrdata = next(line for line in deck.splitlines() if line.startswith("wrdata read.dat"))
    for node in ("xcol.xcell15_qb", "xrow15.q", "latch_n"):
        assert f"v({node})" in wrdata.split()


def held_table(folder, changes=None):
    """A read table with every held node at its level, and the changes given."""
    cells = [("q0", "qb0", 0), ("q1", "qb1", 1)]
    waves = {}
    for q, qb, high in cells:
        waves[q] = Wave((0, high * VDD))
        waves[qb] = Wave((0, (1 - high) * VDD))
    waves.update(changes or {})
    return written_table(folder, "read.dat", waves, CLOCK + 2 * NANO), cells


def test_held_cells_pass(tmp_path):
    table, cells = held_table(str(tmp_path))
    sense.check_stored(table, VDD, CLOCK, cells)


def test_cell_that_left_its_state_fails(tmp_path):
    # q1 starts high but settles at mid-rail before the clock edge
    table, cells = held_table(str(tmp_path), {"q1": Wave((0, VDD), (CLOCK - 0.5 * NANO, 0.9))})
    with pytest.raises(BenchError, match="q1 is at 0.900 V"):
        sense.check_stored(table, VDD, CLOCK, cells)


def test_missing_storage_node_fails(tmp_path):
    with open(os.path.join(CASES, "sense_column_flat.spice")) as handle:
        text = handle.read()
    library = sense.Library(listed(str(tmp_path), text.replace("xcell7_qb", "xcell7_node")),
                            str(tmp_path))
    with pytest.raises(BenchError, match="xcol.xcell7"):
        sense.read_deck("header.spice", library)
