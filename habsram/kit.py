"""SKY130 model header for runs made outside signoff (tests and make targets)."""

import os

CORNERS = {
    "tt": ("tt", 1.80, 27, "nom"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot": ("ff", 1.98, 125, "low"),
    "fnsp_hot": ("sf", 1.62, 125, "nom"),
    "snfp_cold": ("fs", 1.62, -40, "nom"),
}

RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(combined):
        raise RuntimeError(f"no SKY130 combined models under {root}")
    return combined


def model_header(corner, seed=None):
    """Header text for a corner of the specification; a seed turns the kit's mismatch on."""
    process, vdd, temp, rc = CORNERS[corner]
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
