"""SKY130 model header for runs made outside signoff (tests and make targets)."""

import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "habsram16.limits.toml")

RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def corners(path=LIMITS):
    """The locked corners as {name: (process, vdd, temp, rc)}, read from the limits file."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RuntimeError(f"{path}: {exc}") from exc
    found = {}
    for entry in table.get("corner", []):
        try:
            name = entry["name"]
            found[name] = (entry["process"], float(entry["vdd"]), float(entry["temp"]),
                           entry.get("res", "nom"))
        except KeyError as exc:
            raise RuntimeError(f"{path}: a corner lacks {exc}") from exc
        if found[name][3] not in RESCAP:
            raise RuntimeError(f"{path}: corner {name} has res {found[name][3]!r}")
    if not found:
        raise RuntimeError(f"{path}: no [[corner]] tables")
    return found


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(combined):
        raise RuntimeError(f"no SKY130 combined models under {root}")
    return combined


def model_header(corner, seed=None, path=LIMITS):
    """Header text for a corner of the specification; a seed turns the kit's mismatch on."""
    table = corners(path)
    if corner not in table:
        raise RuntimeError(f"{path}: no corner {corner}")
    process, vdd, temp, rc = table[corner]
    combined = pdk_root()
    mismatch = 0 if seed is None else 1
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{rc}.spice",
        f".include {combined}/continuous/parameters_cap_{rc}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    rescap = RESCAP[rc]
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {combined}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"
