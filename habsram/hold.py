"""Start-up state of a deck: nodes pulled to their levels in the operating point, then let go.

ngspice holds a .ic or .nodeset node by clearing its matrix row against every node of the
deck, at every iteration of the operating point. With the 544 held nodes of a whole-macro deck
that cost about 1.8 s an iteration, and 99 s of a 222 s setup and hold round at tt (design
notes, operating points with held nodes). Here each node gets a behavioural current source
instead, a 1 mS pull towards its level while v(hold_start) is 1. v(hold_start) is 1 in the
operating point and for the first 10 ps, and falls to 0 by 100 ps, after which every source
carries exactly zero current. A bench that uses it checks afterwards that each held node kept
its level, since nothing holds it once the sources let go.
"""

PULL = "1m"
RELEASE = ("10p", "100p")
RELEASED_BY = 100e-12


def hold_lines(levels):
    """Deck lines for {node: level}, level a number or a {parameter}, in the given order."""
    if not levels:
        raise ValueError("no nodes to hold")
    lines = [
        "* start-up state: each node pulled to its level through 1 mS in the operating point,",
        "* let go between 10 and 100 ps (habsram.hold)",
        f"vhold_start hold_start 0 PWL(0 1 {RELEASE[0]} 1 {RELEASE[1]} 0)",
    ]
    for index, (node, level) in enumerate(levels.items()):
        lines.append(f"bhold{index} {node} 0 I = v(hold_start) * {PULL} * (v({node}) - {level})")
    return lines
