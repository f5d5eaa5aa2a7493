"""Batch ngspice runs and log reading."""

import os
import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")

# Lines that mean the run did not finish as written, whatever it printed after.
FATAL = (
    "error",
    "aborted",
    "timestep too small",
    "simulation interrupted",
    "no such vector",
    "could not find a valid modelname",
    "singular matrix",
)


# The kit's own start-up settings (BSIM compatibility for nf and W), one thread a run.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    """A run that failed, aborted, or left a required measure unread."""


def run(deck, folder, name, timeout=600):
    """Write deck to folder/name.sp, run ngspice in batch, return the log text."""
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, name + ".sp")
    log_path = os.path.join(folder, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    if os.path.exists(log_path):
        os.remove(log_path)

    try:
        subprocess.run(
            ["ngspice", "-b", "-o", log_path, deck_path],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.DEVNULL,
            stderr=subprocess.STDOUT,
            timeout=timeout,
            check=False,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck_path}: ngspice timed out after {timeout} s") from exc
    return read_log(log_path)


def read_log(path):
    """Log text, or SimulationError when there is none."""
    if not os.path.exists(path):
        raise SimulationError(f"{path}: no log")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise SimulationError(f"{path}: empty log")
    return text


def measures(log, required):
    """The named figures of a log, as floats; every name in required must be there once.

    A log with a fatal line, a required name missing or printed twice with different
    values, or a value that is not a number raises SimulationError.
    """
    for line in log.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL) and "warning" not in lowered:
            raise SimulationError(f"ngspice: {line.strip()}")

    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.group(1).lower(), float(match.group(2))
        if key in found and found[key] != value:
            raise SimulationError(f"{key} printed twice with different values")
        found[key] = value

    missing = [key for key in required if key.lower() not in found]
    if missing:
        raise SimulationError("measures not read: " + ", ".join(missing))
    return {key: found[key.lower()] for key in required}
