"""Critical charge benches: python3 -m habsram.qcrit fresh|aging.

Run by signoff as command benches. Each Qcrit search is one ngspice session, with the
corner's header from $SIGNOFF_HEADER, in its own files under $SIGNOFF_DIR, and each step a run
in it. The fresh bench takes the column from $SIGNOFF_NETLIST (extracted once drawn); the aging
bench keeps the schematic cell.
Figures go to standard output as `name = number`; a failed run exits non-zero.
"""

import argparse
import os
import sys

from . import aging, netlist, ngspice, pulse, search

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FEMTO = 1e-15
PICO = 1e-12

# Bracket in fC: the low end must hold and the high end flip (doubled up to the cap).
LOW_FC = 0.25
HIGH_FC = 8.0
CAP_FC = 256.0
STRIKE_START = 100 * PICO
SETTLE = 5e-9
# A step close to the threshold can leave the latch near its metastable point for tens of ns
# when the pull-up is weak and cold, so an undecided run is run again this much longer.
LONG_SETTLE = 40e-9


class Strike:
    """One cell, one stored state, one struck node, one set of aged pull-ups."""

    def __init__(self, netlist, stored_one, struck, other, aged=(), shift=aging.SHIFT_V):
        self.netlist = netlist
        self.stored_one = stored_one
        self.struck = struck
        self.other = other
        self.aged = tuple(aged)
        self.shift = shift

    def deck(self, header, vdd, tau):
        """The cell with a strike of the pulse's shape at tau, whose size a run sets.

        The source's control voltage is the pulse's current for 1 fC, in A, and the gain is
        the charge in fC, so the struck node sees I = (2/sqrt(pi))(Q/tau)sqrt(t/tau)exp(-t/tau).
        """
        shape = pulse.pwl(pulse.strike_points(FEMTO, tau, start=STRIKE_START))
        return "\n".join(
            [
                "* critical charge strikes: one cell, one stored state, one tau",
                f".include {header}",
                self.netlist,
                f"vstrike_shape strike_shape 0 {shape}",
                f"gstrike {self.struck} 0 strike_shape 0 0",
                f".ic v({self.struck})={vdd:.4f} v({self.other})=0",
                ".end",
                "",
            ]
        )

    def commands(self, charge_fc, tau, settle=SETTLE):
        """One strike of charge_fc: the transient and the latch's two nodes at its end."""
        # The PWL corners are breakpoints, so the pulse itself is resolved at any step bound.
        # 20 ps gave every step's decision that 5 ps gave (design notes).
        stop = STRIKE_START + 15 * tau + settle
        step = 20 * PICO
        return [
            f"alter gstrike gain={charge_fc:.9e}",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"meas tran struck_end find v({self.struck}) at={stop - 10 * step:.4e}",
            f"meas tran other_end find v({self.other}) at={stop - 10 * step:.4e}",
            'echo "struck_final = $&struck_end"',
            'echo "other_final = $&other_end"',
            "destroy all",
        ]

    def flips(self, session, vdd, name, charge_fc, tau):
        for settle in (SETTLE, LONG_SETTLE):
            log = session.batch(self.commands(charge_fc, tau, settle))
            values = ngspice.measures(log, ["struck_final", "other_final"])
            struck, other = values["struck_final"], values["other_final"]
            if abs(struck - other) >= 0.5 * vdd:
                break
        # Only a settled latch decides; anything in between is an error, never a hold.
        if abs(struck - other) < 0.5 * vdd:
            raise ngspice.SimulationError(
                f"{name}: undecided after the strike ({struck:.3f} V against {other:.3f} V)"
            )
        return struck < other


def critical_charge(strike, header, vdd, folder, label, tau):
    """Qcrit in fC of one strike setting, every step a run in one ngspice session.

    The session keeps the cell, its mismatch draw and its aged thresholds, and each step
    only sets the strike's size and runs the transient again; folder/label.log holds them all.
    """
    count = {"runs": 0}
    session = ngspice.Session(strike.deck(header, vdd, tau), folder, label)
    try:
        if strike.aged:
            session.batch(aging.age_lines(strike.aged, strike.shift))

        def flips(charge_fc):
            count["runs"] += 1
            name = f"{label} step {count['runs']}"
            return strike.flips(session, vdd, name, charge_fc, tau)

        return search.bisect_threshold(flips, LOW_FC, HIGH_FC, CAP_FC)
    finally:
        session.close()


def include(*cells):
    return "\n".join(f".include {ROOT}/cells/{cell}.spice" for cell in cells)


BITCELL = "\n".join(
    [
        include("bitcell_half", "bitcell"),
        "xcell bl blb wl vdd 0 bitcell",
        "vdd vdd 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}",
        "vwl wl 0 0",
    ]
)

def column_deck(path):
    """Idle column from the listed netlist: precharge on, wordlines, sense and write off."""
    return "\n".join(
        [
            f".include {path}",
            "xcol bl blb " + " ".join(["0"] * 16) + " 0 0 0 0 sa_out sa_outb vdd 0 column",
            "vdd vdd 0 {vdd}",
        ]
    )


def column_net(text, path):
    return "xcol." + netlist.resolve(text, "column", path)


LEFT_PULL_UP = "xcell.xleft.xpu"
RIGHT_PULL_UP = "xcell.xright.xpu"


def aging_bench(header, vdd, folder):
    taus = {"3ps": 3 * PICO, "33ps": 33 * PICO, "90ps": 90 * PICO}
    fresh_one = Strike(BITCELL, True, "xcell.q", "xcell.qb")
    fresh_zero = Strike(BITCELL, False, "xcell.qb", "xcell.q")
    cases = {
        # 1a: the aged pull-up restores the struck node
        "1a": (Strike(BITCELL, True, "xcell.q", "xcell.qb", [LEFT_PULL_UP]), "q1"),
        # 1b: same aged cell, complementary pattern
        "1b": (Strike(BITCELL, False, "xcell.qb", "xcell.q", [LEFT_PULL_UP]), "q0"),
        # 2a: both pull-ups aged by half the shift
        "2a": (
            Strike(BITCELL, True, "xcell.q", "xcell.qb", [LEFT_PULL_UP, RIGHT_PULL_UP],
                   shift=aging.SHIFT_V / 2),
            "q1",
        ),
    }

    figures = {}
    ratios = {}
    for tau_name, tau in taus.items():
        fresh = {
            "q1": critical_charge(fresh_one, header, vdd, folder, f"fresh_q1_{tau_name}", tau),
            "q0": critical_charge(fresh_zero, header, vdd, folder, f"fresh_q0_{tau_name}", tau),
        }
        figures[f"qcrit_fresh_q1_tau{tau_name}_fc"] = fresh["q1"]
        figures[f"qcrit_fresh_q0_tau{tau_name}_fc"] = fresh["q0"]
        for case, (strike, pattern) in cases.items():
            aged = critical_charge(strike, header, vdd, folder, f"aged{case}_{tau_name}", tau)
            figures[f"qcrit_aged{case}_tau{tau_name}_fc"] = aged
            ratio = aged / fresh[pattern]
            figures[f"ratio_aged{case}_tau{tau_name}"] = ratio
            ratios[f"{case}_tau{tau_name}"] = ratio

    _, figures["aged_ratio"] = search.worst(ratios)
    return figures


def fresh_bench(header, vdd, folder, cells):
    """Both states of the farthest cell of the column, on whichever netlist signoff lists.

    The extracted column is flat, so xcell15.q may be xcell15_q there; a net found in
    neither form fails the bench.
    """
    tau = 33 * PICO
    text = netlist.read(cells)
    q = column_net(text, "xcell15.q")
    qb = column_net(text, "xcell15.qb")
    deck = column_deck(cells)
    states = {
        "q1": Strike(deck, True, q, qb),
        "q0": Strike(deck, False, qb, q),
    }
    results = {
        state: critical_charge(strike, header, vdd, folder, f"column_{state}", tau)
        for state, strike in states.items()
    }
    figures = {f"qcrit_{state}_fc": value for state, value in results.items()}
    _, figures["qcrit_fc"] = search.worst(results)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habsram.qcrit")
    parser.add_argument("bench", choices=["fresh", "aging"])
    args = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not os.path.exists(header) or not folder or not vdd:
        print("qcrit: SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    if args.bench == "fresh" and not cells:
        print("qcrit: the fresh bench takes the column from SIGNOFF_NETLIST", file=sys.stderr)
        return 2

    try:
        if args.bench == "fresh":
            figures = fresh_bench(header, float(vdd), folder, cells)
        else:
            figures = aging_bench(header, float(vdd), folder)
    except (ngspice.SimulationError, search.SearchError, netlist.NetError) as exc:
        print(f"qcrit: {exc}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
