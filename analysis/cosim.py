"""The co-simulated sequencer in the decks that command benches write, and their ngspice runs one at a time."""

import os
import subprocess
import sys
import time

from analysis.bitstream import RecordError
from analysis.model_run import finish_ngspice

# The compiled cells that seq_cosim runs in d_cosim (make build). ngspice lowercases a path in
# sim_args, so each run folder gets a link of a lowercase name to it.
VVP = os.path.join("build", "seq_cosim", "seq_logic.vvp")
LINK = "seq_logic.vvp"
# d_cosim's output delay: dfrtp_1's clock to Q at tt. No co-simulated output is on the sampling path:
# clk_cmp comes from the transistor cmp_gate, and the gates' enables and dout have half a clock before
# the next edge that reads them. The same card is in benches/wake.sp.
MODEL_CARD = '.model seq_logic d_cosim simulation="ivlng" sim_args=["{path}"] delay=0.35n'
PROGRESS_SECONDS = 60.0


def model_card(folder, root=None):
    """Link the compiled cells into the run folder and return the d_cosim model card for its deck."""
    source = os.path.join(root or os.getcwd(), VVP)
    if not os.path.isfile(source):
        raise RecordError(f"{source} is missing: make build compiles it")
    link = os.path.join(folder, LINK)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(source, link)
    return MODEL_CARD.format(path=LINK)


def cpu_so_far(pid):
    """User CPU in s of a running process, from /proc, or None once it has gone."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return int(fields[11]) / os.sysconf("SC_CLK_TCK")


def run_ngspice(folder, text, label, progress=None):
    """Write run.sp in folder and run ngspice on it alone, reporting progress; returns its user CPU in s.

    Progress lines (the run's user CPU so far) go to stderr and to the progress file, if any, every
    minute. signoff's .spiceinit sets norefvalue, which an unset in the deck does not undo, so
    ngspice's own transient time is not in the log. A run that exits non-zero raises RecordError.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, "run.log")
    log = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    report(progress, f"{label}: started")
    last = time.monotonic()
    while finish_ngspice(process, log, wait=False) is None:
        time.sleep(1.0)
        if time.monotonic() - last >= PROGRESS_SECONDS:
            last = time.monotonic()
            cpu = cpu_so_far(process.pid)
            if cpu is not None:
                report(progress, f"{label}: running, {cpu:.0f} s of user CPU so far")
    if process.returncode != 0:
        raise RecordError(f"{label}: ngspice exited {process.returncode} (see {log_path})")
    cpu = read_cpu(log_path)
    report(progress, f"{label}: done, {cpu:.0f} s of user CPU")
    return cpu


def read_cpu(log_path):
    with open(log_path) as handle:
        for line in reversed(handle.read().splitlines()):
            if line.startswith("ngspice_user_cpu_s = "):
                return float(line.split("=")[1])
    raise RecordError(f"{log_path} has no ngspice_user_cpu_s line")


def report(progress, line):
    print(line, file=sys.stderr, flush=True)
    if progress:
        with open(progress, "a") as handle:
            handle.write(line + "\n")
