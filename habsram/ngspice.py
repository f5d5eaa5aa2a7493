"""ngspice runs, batch and interactive, and log reading."""

import os
import queue
import re
import subprocess
import threading
import time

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


def write_deck(deck, folder, name):
    """folder/name.sp and the start-up file beside it; the deck's path."""
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, name + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return deck_path


def check_fatal(log, words=FATAL, commands=()):
    """SimulationError at the first line holding a fatal word, warnings and commands aside.

    ngspice repeats a session's commands after its prompt, so a command is no fatal line.
    """
    sent = set(commands)
    for line in log.splitlines():
        if commands and PROMPT.sub("", line).strip() in sent:
            continue
        lowered = line.lower()
        if any(word in lowered for word in words) and "warning" not in lowered:
            raise SimulationError(f"ngspice: {line.strip()}")


def run(deck, folder, name, timeout=600):
    """Write deck to folder/name.sp, run ngspice in batch, return the log text."""
    deck_path = write_deck(deck, folder, name)
    log_path = os.path.join(folder, name + ".log")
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
    check_fatal(log)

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


# Words that end a batch of an interactive session, besides the fatal ones of a batch run
SESSION_FATAL = FATAL + ("no such command", "unknown parameter")
PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """One ngspice process in pipe mode that keeps its circuit, and so its mismatch, across runs.

    The deck is written to folder/name.sp and sourced once. Each batch of commands ends with an
    echo of a marker, and the output up to the marker is that batch's log; the whole transcript
    goes to folder/name.log. A batch that prints a fatal line, a process that ends, or a batch
    that does not finish within the time-out raises SimulationError, and the process is stopped.
    """

    def __init__(self, deck, folder, name, timeout=120):
        write_deck(deck, folder, name)
        self.folder = folder
        self.timeout = timeout
        self.count = 0
        self.transcript = open(os.path.join(folder, name + ".log"), "w")
        self.lines = queue.Queue()
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p"],
            cwd=folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            bufsize=1,
        )
        threading.Thread(target=self._read, daemon=True).start()
        self.batch([f"source {name}.sp"])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def batch(self, commands):
        """Send commands, return what ngspice printed for them."""
        self.count += 1
        marker = f"habsram_batch_{self.count}_done"
        try:
            self.process.stdin.write("\n".join(list(commands) + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as exc:
            self.close()
            raise SimulationError(f"ngspice session ended before batch {self.count}") from exc
        printed = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.0))
            except queue.Empty:
                self.close()
                raise SimulationError(f"ngspice session batch {self.count} took over "
                                      f"{self.timeout} s") from None
            if line is None:
                self.close()
                raise SimulationError(f"ngspice session ended in batch {self.count}")
            self.transcript.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        self.transcript.flush()
        text = "".join(printed)
        try:
            check_fatal(text, SESSION_FATAL, commands)
        except SimulationError:
            self.close()
            raise
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if not self.transcript.closed:
            self.transcript.close()
