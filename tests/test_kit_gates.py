import glob
import os
import re
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_GATE = re.compile(r"\bsky130_fd_sc_hd__[a-z0-9]+_[0-9]+\b")

# command benches that place kit gates in decks of their own
COMMAND_BENCHES = {
    "signoff/habsram16.toml": ["model_check", "column_sense"],
    "sweeps/setup_hold.toml": ["setup_search", "hold_search"],
}


def used_gates():
    names = set()
    for pattern in ("cells/*.spice", "benches/*.sp", "habsram/*.py"):
        for path in glob.glob(os.path.join(ROOT, pattern)):
            with open(path) as handle:
                names.update(KIT_GATE.findall(handle.read()))
    return names


def configuration(name):
    with open(os.path.join(ROOT, name), "rb") as handle:
        return tomllib.load(handle)


def test_the_project_uses_kit_gates():
    assert {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand3_1",
            "sky130_fd_sc_hd__buf_2"} <= used_gates()


def test_every_kit_gate_is_simulated_from_its_extracted_layout():
    listed = {cell["name"] for cell in configuration("signoff/habsram16.toml")["cell"]
              if cell.get("parasitics") == "c"}
    assert used_gates() - listed == set()


def test_command_benches_list_every_kit_gate():
    used = used_gates()
    for name, benches in COMMAND_BENCHES.items():
        found = {bench["name"]: bench for bench in configuration(name)["bench"]}
        for bench in benches:
            assert used - set(found[bench]["cell"]) == set(), (name, bench)
