"""The datasheet of habsram16 from one signoff run.

python3 -m habsram.datasheet RUN_FOLDER --run "CI run of commit abc1234"   (make datasheet)

RUN_FOLDER is build/signoff/habsram16 of `signoff run signoff/habsram16.toml`. Writes
doc/datasheet.md and its plots beside it.
"""

import argparse
import csv
import os
import re
import sys
import tomllib

from .kit import ROOT
from .ngspice import NUMBER

CONFIG = os.path.join(ROOT, "signoff", "habsram16.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
DOC = os.path.join(ROOT, "doc")

TAUS = ["3ps", "33ps", "90ps"]
AGED_CASES = ["1a", "1b", "2a"]

# Netlist of each bench's figures, as the README's Results section gives them, and the labels
# that signoff may give them in values.csv (None: not checked)
WHOLE_MACRO = ("extracted core, extracted kit gates", {"configured", "extracted"})
NETLISTS = {
    "macro_function": WHOLE_MACRO,
    "macro_window": WHOLE_MACRO,
    "macro_power": WHOLE_MACRO,
    "macro_standby": WHOLE_MACRO,
    "macro_startup": WHOLE_MACRO,
    "column_sense": ("extracted column", {"configured", "extracted"}),
    "qcrit_fresh": ("extracted column", {"configured", "extracted"}),
    "cell_snm": ("schematic cell", {"configured", "schematic"}),
    "cell_write": ("schematic cell", {"configured", "schematic"}),
    "qcrit_aging": ("schematic cell", {"configured", "schematic"}),
    "aging_calibration": ("schematic cell", {"configured", "schematic"}),
    "model_check": ("block decks, extracted column, extracted kit gates",
                    {"configured", "extracted"}),
    "bist": ("controller RTL against the model", None),
    "bist_reset": ("controller RTL", None),
    "bist_flow": ("controller after the OpenROAD flow", None),
}

# Rows whose figure is of another netlist than the rest of their bench's
MODEL_READ = ("model against a whole-macro read, extracted column and kit gates", None)
ROW_NETLISTS = {
    "model_access": MODEL_READ,
    "model_access_drawn_gates": MODEL_READ,
}

# Short wording for the tables; a row missing here is shown with its own `about` text
QUANTITIES = {
    "function_tt": "bit errors, checkerboards and solid words at 50 MHz, typical corner",
    "function": "bit errors, checkerboards and solid words at 50 MHz",
    "read_access": "read access, clk to dout",
    "sense_margin": "sense offset over bitline split",
    "read_snm": "read SNM of the worst aged cell",
    "write_margin": "write margin",
    "qcrit_fresh": "fresh critical charge, tau 33 ps, worse state, farthest cell of the column",
    "qcrit_aged_ratio": "aged over fresh critical charge, worst of 3 cases and 3 tau",
    "supply_current": ("supply current, alternating write and read at 50 MHz, each write storing "
                       "the word its row already holds and each read moving all 16 dout bits "
                       "(writes that flip cells were not run)"),
    "standby_leakage": "standby leakage, clock stopped",
    "model_access": "model's read access against the transistors, error",
    "model_access_drawn_gates": "model's read access against a read on the drawn kit gates, error",
    "bist_bench": "March C- controller against the model, failures",
    "bist_reset": "March C- controller, unknown outputs after reset",
    "bist_setup_slack": "March C- controller after the flow, worst setup slack",
    "bist_hold_slack": "March C- controller after the flow, worst hold slack",
    "bist_route": "March C- controller after the flow, routing violations",
    "setup_time": "bit errors with every input valid only inside the stated window",
    "hold_time": "wrong-row and deselected wordline pulses under the stated window",
    "window_pin_setup": "widest setup that any input had at its pin, macro_function",
    "window_pin_hold": "widest hold that any input had at its pin, macro_function",
    "window_bit_errors_fnsp_cold": "bit errors under the stated window, macro_window, fnsp_cold",
    "window_wrong_row_fnsp_cold": ("wrong-row and deselected wordline pulses under the stated "
                                   "window, macro_window, fnsp_cold"),
    "window_pin_setup_fnsp_cold": "widest setup at the pins, macro_window, fnsp_cold",
    "window_pin_hold_fnsp_cold": "widest hold at the pins, macro_window, fnsp_cold",
    "window_bit_errors_mismatch": ("bit errors under the stated window, macro_window, two "
                                   "mismatch samples"),
    "window_wrong_row_mismatch": ("wrong-row and deselected wordline pulses under the stated "
                                  "window, macro_window, two mismatch samples"),
    "window_pin_setup_mismatch": "widest setup at the pins, macro_window, two mismatch samples",
    "window_pin_hold_mismatch": "widest hold at the pins, macro_window, two mismatch samples",
    "aged_ratio_robust": "aged over fresh critical charge, the cell's own target",
    "aging_shift_covers_drop": "pull-up saturation current drop for the 60 mV aging shift",
    "access_over_pull_up": "access device over pull-up saturation current",
    "wordline_once_per_edge": "most wordline pulses in a cycle, cs held high",
    "wordline_every_cycle": "fewest wordline pulses in an active cycle",
    "no_wrong_row": "wordline pulses on a row other than the addressed one",
    "idle_after_power_up": "wordline pulses in the idle cycles after the vdd ramp",
    "startup_clears": "cycle flop started set, time until it clears",
    "startup_no_extra_pulse": "wordline pulses after the start-up clear",
    "startup_bit_errors": "bit errors after the start-up clear, of 96",
    "startup_bit_errors_tt": "bit errors after the start-up clear, of 96, typical corner",
    "budget_clk_to_wordline": "read budget, clk pin to the selected wordline",
    "budget_clk_to_dummy_wordline": "read budget, clk pin to the dummy wordline",
    "budget_wordline_to_trip": "read budget, dummy wordline to trip",
    "budget_trip_to_sense_enable": "read budget, trip to sense_enable",
    "budget_sense_enable_to_output": "read budget, sense_enable to the sense output",
    "budget_output_to_dout": "read budget, sense output to dout",
}

STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


class DatasheetError(RuntimeError):
    """A run folder, log or table that the datasheet cannot be written from."""


# Configuration

def load_config(path=CONFIG):
    """(corners, rows) of the configuration and the files it includes.

    corners is a list of dicts in the limits file's order. Each row dict gains `origin`,
    "specification" for the locked limits file and "project" for the configuration's own, and
    `no_corners`, true when its bench runs once with no corner bearing on it.
    """
    def read(file_path):
        try:
            with open(file_path, "rb") as handle:
                return tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise DatasheetError(f"{file_path}: {exc}") from exc

    top = read(path)
    includes = top.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = [], []
    for include in includes:
        # included paths are relative to the project's root, above signoff/
        table = read(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))), include))
        corners += table.get("corner", [])
        rows += [dict(row, origin="specification") for row in table.get("spec", [])]
    corners += top.get("corner", [])
    rows += [dict(row, origin="project") for row in top.get("spec", [])]
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    once = {bench["name"] for bench in top.get("bench", []) if "no_corners" in bench}
    for row in rows:
        row["no_corners"] = bench_of(row) in once
    return corners, rows


def bench_of(row):
    return row["figure"].rpartition(".")[0]


def margin(row, value):
    """How far value is inside the row's limits; negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else 0.0


# Run folder

def number(text, where):
    if not re.fullmatch(NUMBER, text.strip()):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return float(text)


def read_values(run, rows):
    """spec/values.csv as {row: [(where, value, netlist label)]}, in the file's order."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    names = {row["name"] for row in rows}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, not 5")
            name, where, text, _, label = fields
            if name not in names:
                raise DatasheetError(f"{path}:{line}: row {name} is in no configuration")
            if label not in ("schematic", "configured", "extracted"):
                raise DatasheetError(f"{path}:{line}: netlist {label!r}")
            value = number(text, f"{path}:{line}")
            values.setdefault(name, []).append((where, value, label))
    return values


def read_table(run, rows):
    """spec/table.md as {row: (worst, where, status)}; every row of the configuration once."""
    path = os.path.join(run, "spec", "table.md")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    names = {row.get("about", row["name"]): row["name"] for row in rows}
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for column in ("Row", "Worst", "Where", "Status"):
        if column not in header:
            raise DatasheetError(f"{path}: no column {column}")
    table = {}
    for line in lines[2:]:
        cells = dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
        about = cells["Row"]
        if about not in names:
            raise DatasheetError(f"{path}: row {about!r} is in no configuration")
        if names[about] in table:
            raise DatasheetError(f"{path}: row {names[about]} twice")
        if not STATUS.match(cells["Status"]):
            raise DatasheetError(f"{path}: row {names[about]} has status {cells['Status']!r}")
        table[names[about]] = (cells["Worst"], cells["Where"], cells["Status"])
    missing = [row["name"] for row in rows if row["name"] not in table]
    if missing:
        raise DatasheetError(f"{path}: no line for rows {', '.join(missing)}")
    return table


def read_figures(path, names):
    """The named `name = number` figures of a log, as floats.

    Every name must be there, with a value that is a number, and printed twice only with the
    same value. Lines of other names are passed over.
    """
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    wanted = set(names)
    found = {}
    with open(path, errors="replace") as handle:
        for line_number, line in enumerate(handle, start=1):
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in wanted:
                continue
            name = match.group(1)
            value = number(match.group(2), f"{path}:{line_number}: {name}")
            if name in found and found[name] != value:
                raise DatasheetError(f"{path}: {name} printed twice with different values")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return found


def corner_of(where, corners):
    # a row held at a crossing names its corner and then its temperature and supply
    corner = where.split(",")[0].strip().split(" ")[0]
    if corner not in corners:
        raise DatasheetError(f"values.csv: {where!r} names no corner")
    return corner


def by_corner(values, name, corners):
    """{corner: value} of a row with one value a corner."""
    found = {}
    for where, value, _ in values.get(name, []):
        corner = corner_of(where, corners)
        if corner in found:
            raise DatasheetError(f"values.csv: row {name} twice at {corner}")
        found[corner] = value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"values.csv: row {name} has no figure at {', '.join(missing)}")
    return found


# Results

def result(row, values, table, run, corners):
    """One row of the results tables as display fields; met is None for a row that did not run."""
    name = row["name"]
    worst_text, where_text, status = table[name]
    status_match = STATUS.match(status)
    bench = bench_of(row)
    if name in ROW_NETLISTS:
        netlist, labels = ROW_NETLISTS[name]
    elif bench in NETLISTS:
        netlist, labels = NETLISTS[bench]
    else:
        raise DatasheetError(f"bench {bench} of row {name} has no netlist in habsram/datasheet.py")
    found = values.get(name, [])

    if status_match.group(1) == "not measured":
        if found:
            raise DatasheetError(f"values.csv: row {name} has figures but is not measured")
        folder = os.path.join(run, "spec", bench)
        if os.path.exists(folder):
            raise DatasheetError(f"{folder} exists, but row {name} has no figure in values.csv")
        return dict(figure="no figure", corner="", netlist=netlist, status="not run", met=None)

    if not found:
        raise DatasheetError(f"values.csv: no figure for row {name}, which table.md measured")
    for where, _, label in found:
        if labels is not None and label not in labels:
            raise DatasheetError(f"values.csv: row {name} at {where} is labelled {label}, "
                                 f"but its bench {bench} is taken as {netlist}")

    # the worst value as signoff's table gives it, the first of equal margins
    where, value, _ = min(found, key=lambda entry: margin(row, entry[1]))
    if where != where_text or float(f"{value:.5g}") != number(worst_text, f"table.md {name}"):
        raise DatasheetError(f"row {name}: values.csv gives {value:.5g} at {where}, "
                             f"table.md {worst_text} at {where_text}")

    if row.get("no_corners"):
        corner = "no corner"
    elif (len({corner_of(entry[0], corners) for entry in found}) > 1
          and len({entry[1] for entry in found}) == 1):
        corner = "every corner"
    else:
        corner = corner_of(where, corners)
    word = {"met": "met", "missed": "not met", "measured": "measured"}[status_match.group(1)]
    if status_match.group(3):
        word += " (stretch)"
    unit = row.get("unit", "")
    figure = f"{value:.4g} {unit}".strip()
    return dict(figure=figure, corner=corner, netlist=netlist, status=word,
                met=status_match.group(1) != "missed")


def quantity_text(row):
    text = QUANTITIES.get(row["name"], row.get("about", ""))
    statistic = {"sigma": "sigma", "3sigma": "mean - 3 sigma", "mean": "mean",
                 "sigma/mean": "sigma over mean"}.get(row.get("statistic"))
    if statistic:
        text += f", {statistic} of {row['samples']} samples"
    return text


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:.4g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:.4g} {unit}".strip())
    return ", ".join(parts) or "none"


def read_pending(path=PENDING):
    """[(key, reason)] of the pending list."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    entries = []
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) != 2:
                raise DatasheetError(f"{path}: {line.strip()!r} has no reason")
            entries.append((parts[0], parts[1].strip()))
    return entries


# Figures printed by the benches

def qcrit_figures(run, corner):
    names = []
    for tau in TAUS:
        names += [f"qcrit_fresh_q1_tau{tau}_fc", f"qcrit_fresh_q0_tau{tau}_fc"]
        names += [f"qcrit_aged{case}_tau{tau}_fc" for case in AGED_CASES]
        names += [f"ratio_aged{case}_tau{tau}" for case in AGED_CASES]
    names.append("aged_ratio")
    return read_figures(os.path.join(run, "spec", "qcrit_aging", corner, "command.log"), names)


def snm_samples(run, corners):
    """[(corner, sample, figures)] of every cell_snm sample log."""
    folder = os.path.join(run, "spec", "cell_snm")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder} is missing")
    names = ["read_snm_mv"] + [f"snm_{case}_mv" for case in AGED_CASES]
    samples = []
    for entry in os.listdir(folder):
        match = SAMPLE_FOLDER.match(entry)
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"{folder}/{entry} is no sample of a corner")
        figures = read_figures(os.path.join(folder, entry, "run.log"), names)
        samples.append((match.group(1), int(match.group(2)), figures))
    if not samples:
        raise DatasheetError(f"{folder} holds no sample")
    return samples


def worst_cell(samples, corners):
    """(corner, sample, case, figures) of the lowest read_snm_mv.

    Equal figures go to the first corner of the limits file and the lowest sample.
    """
    order = {corner: index for index, corner in enumerate(corners)}
    corner, sample, figures = min(
        samples, key=lambda entry: (entry[2]["read_snm_mv"], order[entry[0]], entry[1])
    )
    case = min(AGED_CASES, key=lambda name: figures[f"snm_{name}_mv"])
    return corner, sample, case, figures


def read_butterfly(path):
    """The two curves of one aged case: ([(drive, outa)], [(outb, drive)])."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = lines[0]
    if (len(header) != 4 or header[0] != "drive" or not header[1].endswith("outa")
            or header[2] != "drive" or header[3] != "outb"):
        raise DatasheetError(f"{path}: unexpected columns {header}")
    curve_a, curve_b = [], []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4:
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} columns, not 4")
        drive_a, outa, drive_b, outb = (number(text, f"{path}:{line_number}") for text in fields)
        curve_a.append((drive_a, outa))
        curve_b.append((outb, drive_b))
    if len(curve_a) < 10:
        raise DatasheetError(f"{path}: {len(curve_a)} points")
    return curve_a, curve_b


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path):
    # no software or date in the PNG, so that the same run gives the same file
    figure.savefig(path, dpi=100, metadata={"Software": None}, pil_kwargs={"optimize": True})


QCRIT_CASES = {
    "fresh_q1": ("fresh, q = 1", "black", "-", "o"),
    "fresh_q0": ("fresh, q = 0", "grey", "--", "s"),
    "1a": ("1a: one pull-up aged, its node struck", "tab:red", "-", "v"),
    "1b": ("1b: one pull-up aged, other node struck", "tab:blue", "-", "^"),
    "2a": ("2a: both pull-ups aged 30 mV", "tab:green", "-", "D"),
}


# cell_snm ages the left or the right pull-up where qcrit_aging strikes one node or the other
SNM_CASES = {
    "1a": ("1a: left pull-up aged", "tab:red"),
    "1b": ("1b: right pull-up aged", "tab:blue"),
    "2a": ("2a: both aged 30 mV", "tab:green"),
}


def plot_qcrit(qcrit, corners, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 3, figsize=(8, 5), sharex=True, sharey=True)
    taus = [3, 33, 90]
    for axis, corner in zip(axes.flat, corners):
        figures = qcrit[corner]
        curves = {
            "fresh_q1": [figures[f"qcrit_fresh_q1_tau{tau}_fc"] for tau in TAUS],
            "fresh_q0": [figures[f"qcrit_fresh_q0_tau{tau}_fc"] for tau in TAUS],
        }
        for case in AGED_CASES:
            curves[case] = [figures[f"qcrit_aged{case}_tau{tau}_fc"] for tau in TAUS]
        for key, values in curves.items():
            label, color, style, marker = QCRIT_CASES[key]
            axis.plot(taus, values, color=color, linestyle=style, marker=marker,
                      markersize=4, linewidth=1.2, label=label)
        axis.set_title(f"{corner}, worst ratio {figures['aged_ratio']:.3f}")
        axis.set_xscale("log")
        axis.set_xticks(taus)
        axis.set_xticklabels([str(tau) for tau in taus])
        axis.minorticks_off()
    for axis in axes[1]:
        axis.set_xlabel("tau (ps)")
    for axis in axes[:, 0]:
        axis.set_ylabel("critical charge (fC)")
    legend_axis = axes.flat[len(corners)]
    handles, labels = axes.flat[0].get_legend_handles_labels()
    legend_axis.axis("off")
    legend_axis.legend(handles, labels, loc="center", frameon=False)
    for axis in list(axes.flat)[len(corners) + 1:]:
        axis.axis("off")
    figure.suptitle("Critical charge of the schematic cell, fresh and aged (qcrit_aging)")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


# reference lines of the ratio plot: value, label, colour, style
RATIO_LINES = [
    (0.85, "specification, 0.85", "black", ":"),
    (0.93, "reference paper, within 7%", "dimgray", "--"),
    (0.95, "cell target, 0.95", "black", "-."),
]


def plot_ratio(qcrit, corners, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8, 5))
    taus = [3, 33, 90]
    for corner in corners:
        figures = qcrit[corner]
        worst = [min(figures[f"ratio_aged{case}_tau{tau}"] for case in AGED_CASES)
                 for tau in TAUS]
        axis.plot(taus, worst, marker="o", markersize=4, linewidth=1.2,
                  label=f"{corner}, worst {figures['aged_ratio']:.3f}")
    for value, label, color, style in RATIO_LINES:
        axis.axhline(value, color=color, linestyle=style, linewidth=1.0, label=label)
    axis.set_xscale("log")
    axis.set_xticks(taus)
    axis.set_xticklabels([str(tau) for tau in taus])
    axis.minorticks_off()
    axis.set_ylim(0.8, 1.02)
    axis.set_xlabel("tau (ps)")
    axis.set_ylabel("aged / fresh critical charge, worst case")
    axis.set_title("Aged-to-fresh critical charge of the schematic cell (qcrit_aging)")
    axis.legend(loc="upper left", bbox_to_anchor=(1.03, 1.0), frameon=False)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_butterfly(curves, cell, path):
    corner, sample, worst_case, figures = cell
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8, 5))
    # the worst case last, so that it is drawn on top
    for case in sorted(AGED_CASES, key=lambda name: name == worst_case):
        curve_a, curve_b = curves[case]
        label, color = SNM_CASES[case]
        worst = case == worst_case
        style = dict(color=color, linewidth=2.0 if worst else 1.0, linestyle="-" if worst else "--")
        text = f"{label}, {figures[f'snm_{case}_mv']:.1f} mV"
        axis.plot(*zip(*curve_a), label=text, **style)
        axis.plot(*zip(*curve_b), **style)
    axis.set_aspect("equal")
    # half a, whose pull-up is the left one, drives the left node from the right one
    axis.set_xlabel("right storage node (V)")
    axis.set_ylabel("left storage node (V)")
    axis.set_title(f"Read butterfly of the worst aged cell, {corner}, sample {sample}")
    handles, labels = axis.get_legend_handles_labels()
    order = sorted(range(len(labels)), key=lambda index: labels[index])
    axis.legend([handles[index] for index in order], [labels[index] for index in order],
                loc="upper left", bbox_to_anchor=(1.03, 1.0), frameon=False,
                title="aged case, read SNM")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_access(access, corners, limit, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8, 5))
    values = [access[corner] for corner in corners]
    bars = axis.bar(corners, values, color="tab:blue", width=0.6)
    for bar, value in zip(bars, values):
        axis.annotate(f"{value:.2f} ns", (bar.get_x() + bar.get_width() / 2, value),
                      ha="center", va="bottom", xytext=(0, 3), textcoords="offset points")
    axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1.2)
    axis.annotate(f"limit {limit:g} ns", (len(corners) - 0.5, limit), ha="right", va="bottom",
                  color="tab:red", xytext=(0, 3), textcoords="offset points")
    axis.set_ylim(0, limit * 1.15)
    axis.set_ylabel("read access, clk to dout (ns)")
    axis.set_title("Read access at each corner (macro_function)")
    axis.grid(axis="x", visible=False)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


# Document

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(out)


def corner_text(corner):
    process = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "fast N, slow P",
               "fs": "slow N, fast P"}[corner["process"]]
    return process, f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C"


def write_document(context):
    run_name = context["run_name"]
    corners = context["corners"]
    names = [corner["name"] for corner in corners]
    lines = []
    add = lines.append

    add(f"*Generated by habsram/datasheet.py from the signoff run \"{run_name}\". "
        "Do not edit by hand.*")
    add("")
    add("# habsram16")
    add("")
    add(
        "habsram16 is a 16-word by 16-bit single-port 6T SRAM hard macro on SKY130 for an "
        "automotive microcontroller, built from the kit's nfet_01v8 and pfet_01v8 devices and "
        "sky130_fd_sc_hd cells. Its headline figure is a critical charge that keeps at least "
        "85% of its fresh value after ten years of NBTI aging, from -40 to 125 C and 1.62 to "
        f"1.98 V ({context['aged_ratio']:.1%} at worst in this run). A rising clk edge starts a "
        "self-timed cycle that a replica bitline ends, so the cycle does not depend on the "
        "clock's duty cycle. One word is one row, and each of the 16 columns has its own sense "
        "amplifier and write driver."
    )
    add("")

    add("## Ports")
    add("")
    add(table(
        ["Port", "Direction", "Description"],
        [
            ["clk", "input", "a rising edge starts a cycle, 50 MHz"],
            ["cs", "input", "chip select, active high, sampled at the rising clk edge"],
            ["we", "input", "write enable, active high, sampled"],
            ["addr3..addr0", "input", "word address, sampled"],
            ["din15..din0", "input", "write data, sampled"],
            ["dout15..dout0", "output", "read data, held until the next read"],
            ["vdd, vss", "supply", "1.62 to 1.98 V"],
        ],
    ))
    add("")
    add(
        "cs, we, addr and din must be stable from 0.2 ns before to 0.5 ns after the rising clk "
        "edge at the pins, and dout is valid at most 5 ns after the rising edge of a read. The "
        "address is registered at the edge, so the pins may move once the hold time has "
        "passed. The cycle flop clears itself through the replica path if it powers up set."
    )
    add("")

    add("## Timing")
    add("")
    add(
        "In macro_function every input holds the level that an edge samples only from 0.2 ns "
        "before to 0.5 ns after that edge at the pins, and sits at the opposite level for the "
        "rest of the cycle. Each deck measures its drivers' delays in a first transient and "
        "places the sources for them, aiming 20 ps inside the window, and the setup and hold "
        "columns give the widest that any input had at its pin. macro_window runs the same "
        "program in ten cycles at the fnsp_cold crossing and on two mismatch samples at "
        "ss_cold. Deselected cycles put a write on the pins outside the window, which a later "
        "read would show if cs were captured late, and solid words are written and read beside "
        "the checkerboards. The window columns count the bit errors and the wordline pulses on "
        "a wrong row or in a deselected cycle under that stimulus. Read access is the latest "
        "dout move after the clk edge over every read of macro_function, with each dout "
        "driving a sky130_fd_sc_hd__dfxtp_1 D pin and 10 fF of wire."
    )
    add("")
    timing = []
    for corner in corners:
        name = corner["name"]
        timing.append([name, *corner_text(corner), f"{context['pin_setup'][name]:.3f}",
                       f"{context['pin_hold'][name]:.3f}", f"{context['setup'][name]:g}",
                       f"{context['hold'][name]:g}", f"{context['access'][name]:.3f}"])
    add(table(["Corner", "Process", "Supply", "Temperature", "Setup at the pins (ns)",
               "Hold at the pins (ns)", "Window bit errors", "Window wrong-row pulses",
               "Read access (ns)"], timing))
    add("")
    add(
        "The macro benches keep ngspice's default truncation error, which makes the access "
        "times about 5% longer than the converged figure (design notes, \"Time step of the "
        "macro benches\")."
    )
    add("")
    add("![Read access at each corner](read_access.png)")
    add("")

    add("## Results")
    add("")
    add(
        "Each row must hold at every corner it names, and the figure is the worst of them. The "
        "whole-macro benches simulate the drawn core (the array of 16 columns, the wordline "
        "drivers and the replica timer's dummy row and replica column) as Magic extracts it "
        "from the layout (capacitance only). The sky130_fd_sc_hd gates of the periphery and of "
        "the benches' drivers and loads are simulated as Magic extracts them from the kit's own "
        "cell layouts, with their junctions and in-cell wiring. The wiring between the "
        "periphery's gates is an estimate until it is routed. The sense and fresh critical "
        "charge benches take the column extracted "
        "alone, and the cell benches and the aged critical charge run on the schematic cell, "
        "as the specification asks."
    )
    add("")
    header = ["Row", "Quantity", "Limit", "Figure", "Worst corner", "Netlist", "Status", "Run"]
    for origin, title in (("specification", "Specification"), ("project", "Project rows")):
        add(f"### {title}")
        add("")
        body = []
        for row, shown in context["results"]:
            if row["origin"] != origin:
                continue
            body.append([row["name"], quantity_text(row),
                         limit_text(row), shown["figure"], shown["corner"], shown["netlist"],
                         shown["status"], run_name])
        add(table(header, body))
        add("")

    unmet = [row["name"] for row, shown in context["results"] if shown["met"] is False]
    not_run = [row["name"] for row, shown in context["results"] if shown["met"] is None]
    summary = [f"Not met in this run: {', '.join(unmet)}." if unmet else
               "Every row that ran is met."]
    pending = {key.rpartition(":spec:")[2] for key, _ in context["pending"] if ":spec:" in key}
    listed = [name for name in not_run if name in pending]
    unlisted = [name for name in not_run if name not in pending]
    if listed:
        summary.append(f"Not run, and open in signoff/pending: {', '.join(listed)}.")
    if unlisted:
        summary.append(f"Not run, and not on the pending list: {', '.join(unlisted)}.")
    add(" ".join(summary))
    add("")
    add("Open items, from signoff/pending:")
    add("")
    for key, reason in context["pending"]:
        add(f"- {key.split(':')[-1]}: {reason}")
    add("")

    add("## Soft errors and aging")
    add("")
    add(
        "Ten years of NBTI is taken as a 60 mV rise of the PMOS threshold, added to the "
        "delvto that the kit already sets from the corner and the mismatch draw. The shift is "
        "calibrated so that the pull-up loses at least 10% of its saturation current at "
        f"ss_cold and 1.62 V ({context['drop']:.1f}% in this run). Three aged cases are held: "
        "in 1a one pull-up is shifted and the node it holds high is struck, 1b is the same cell "
        "with the complementary pattern, and in 2a both pull-ups are shifted by 30 mV. A strike "
        "is the current I = (2/sqrt(pi))(Q/tau)sqrt(t/tau)exp(-t/tau) into the drain of the "
        "OFF NMOS, with tau of 3, 33 and 90 ps. The critical charge is the smallest Q that "
        "flips the cell, found by bisection to 0.5% after both ends of the bracket have been "
        "simulated, and a run that leaves the cell undecided is an error. Each aged case is "
        "compared with the fresh cell holding the same pattern."
    )
    add("")
    qcrit_lines = []
    for name in names:
        figures = context["qcrit"][name]
        fresh = [min(figures[f"qcrit_fresh_q1_tau{tau}_fc"], figures[f"qcrit_fresh_q0_tau{tau}_fc"])
                 for tau in TAUS]
        ratios = {(case, tau): figures[f"ratio_aged{case}_tau{tau}"]
                  for case in AGED_CASES for tau in TAUS}
        case, tau = min(ratios, key=lambda key: (ratios[key], AGED_CASES.index(key[0]),
                                                 TAUS.index(key[1])))
        qcrit_lines.append([name, *(f"{value:.1f}" for value in fresh),
                            f"{figures['aged_ratio']:.3f}", f"{case}, {tau[:-2]} ps"])
    add(table(["Corner", "Fresh, 3 ps (fC)", "Fresh, 33 ps (fC)", "Fresh, 90 ps (fC)",
               "Worst aged ratio", "Worst case"], qcrit_lines))
    add("")
    add(
        "The fresh column is the lower of the two stored states of the schematic cell. The "
        "row qcrit_fresh gives the farthest cell of the extracted column, whose storage nodes "
        "carry wiring and diffusion capacitance that the schematic cell lacks."
    )
    add("")
    add("![Critical charge against tau and pattern](qcrit_aging.png)")
    add("")
    add(
        "The ratio plot gives the worst of the three aged cases at each tau and corner, with "
        "the specification's 0.85, the cell's own target of 0.95, and 0.93, the \"within 7%\" "
        "of fresh that Impact of NBTI Aging on the Single-Event Upset of SRAM Cells (Section "
        "III) reports for a 10% drain-current drop."
    )
    add("")
    add("![Worst aged-to-fresh ratio against tau](qcrit_ratio.png)")
    add("")

    corner, sample, case, figures = context["cell"]
    add("## Read stability")
    add("")
    add(
        "The read SNM is taken from the butterfly of the two half cells at read bias (wordline "
        "and bitlines at vdd), once fresh and once for each aged case, in "
        f"{context['snm_samples']} mismatch samples at every corner. Here 1a ages the left "
        "pull-up and 1b the right one, which is the same aged cell with the complementary "
        "pattern. The plot shows the worst aged cell of the run, sample "
        f"{sample} at {corner}, whose worst case is {case} with {figures['read_snm_mv']:.1f} mV. "
        "The curves are 10 mV of drive apart."
    )
    add("")
    add("![Read butterfly of the worst aged cell](read_butterfly.png)")
    add("")

    add("## Layout")
    add("")
    add(
        "The drawn core is one column of 16 cells with its precharge, sense amplifier and "
        "write driver, drawn with Magic from the kit's device generators. The cell is "
        "4.8 x 3.85 um with an nfet storage capacitor under each access device, and the rows "
        "are mirrored so that neighbours share their supply rails. Every bench that "
        "instantiates the column simulates its capacitance extraction."
    )
    add("")
    add("![Column layout](column_layout.png)")
    add("")
    return "\n".join(lines)


def build(run, run_name, out=DOC, config=CONFIG, pending=PENDING):
    """Read the run folder and write datasheet.md and its plots into out."""
    if not os.path.isdir(run):
        raise DatasheetError(f"{run} is no folder")
    corners, rows = load_config(config)
    names = [corner["name"] for corner in corners]
    values = read_values(run, rows)
    judged = read_table(run, rows)
    results = [(row, result(row, values, judged, run, names)) for row in rows]

    qcrit = {name: qcrit_figures(run, name) for name in names}
    for name, ratio in by_corner(values, "qcrit_aged_ratio", names).items():
        if f"{qcrit[name]['aged_ratio']:.6g}" != f"{ratio:.6g}":
            raise DatasheetError(f"qcrit_aging at {name}: the log's aged_ratio is not values.csv's")

    cell = worst_cell(snm_samples(run, names), names)
    folder = os.path.join(run, "spec", "cell_snm", f"{cell[0]}_sample_{cell[1]}")
    curves = {case: read_butterfly(os.path.join(folder, f"butterfly_aged{case}.txt"))
              for case in AGED_CASES}

    access = by_corner(values, "read_access", names)
    access_row = next(row for row in rows if row["name"] == "read_access")
    context = dict(
        run_name=run_name,
        corners=corners,
        results=results,
        pending=read_pending(pending),
        setup=by_corner(values, "setup_time", names),
        hold=by_corner(values, "hold_time", names),
        pin_setup=by_corner(values, "window_pin_setup", names),
        pin_hold=by_corner(values, "window_pin_hold", names),
        access=access,
        qcrit=qcrit,
        aged_ratio=min(figures["aged_ratio"] for figures in qcrit.values()),
        drop=by_corner(values, "aging_shift_covers_drop", ["ss_cold"])["ss_cold"],
        snm_samples=next(row for row in rows if row["name"] == "read_snm")["samples"],
        cell=cell,
    )
    text = write_document(context)

    os.makedirs(out, exist_ok=True)
    plot_qcrit(qcrit, names, os.path.join(out, "qcrit_aging.png"))
    plot_ratio(qcrit, names, os.path.join(out, "qcrit_ratio.png"))
    plot_butterfly(curves, cell, os.path.join(out, "read_butterfly.png"))
    plot_access(access, names, access_row["max"], os.path.join(out, "read_access.png"))
    with open(os.path.join(out, "datasheet.md"), "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habsram.datasheet")
    parser.add_argument("run_folder", help="build/signoff/habsram16 of a signoff run")
    parser.add_argument("--run", required=True,
                        help='the run\'s name, such as "CI run of commit abc1234"')
    parser.add_argument("--out", default=DOC, help="folder for datasheet.md and its plots")
    parser.add_argument("--config", default=CONFIG,
                        help="the configuration of the run, beside its pending list")
    args = parser.parse_args(argv)
    pending = os.path.join(os.path.dirname(os.path.abspath(args.config)), "pending")
    try:
        build(args.run_folder, args.run, args.out, args.config, pending)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {os.path.join(args.out, 'datasheet.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
