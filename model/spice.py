"""Running ngspice on the model's decks, one thread each, and reading what they print."""
import os
import re
import subprocess

from measure.waveform import MeasureError

# the settings the sign-off runs use, and one thread
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FAILURES = re.compile(r"^\s*(error|.*\berror:)|timestep too small|simulation\(s\) aborted|singular matrix|"
                      r"no such vector|could not find", re.I | re.M)


class SimulationError(MeasureError):
    """An ngspice run failed or printed an error."""


def run(folder, name, text, timeout=900):
    """Write NAME.sp in folder, run ngspice -b there, and return its log and the CPU seconds it took."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    start = os.times()
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    end = os.times()
    with open(log_path) as handle:
        log_text = handle.read()
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode} (see {log_path})")
    found = FAILURES.search(log_text)
    if found:
        raise SimulationError(f"{name}: ngspice printed '{found.group(0).strip()}' (see {log_path})")
    return log_text, (end.children_user + end.children_system) - (start.children_user + start.children_system)


def printed(log_text, name):
    """A value that a deck echoed as 'name = number'; exactly one must be there."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise MeasureError(f"'{name} = number' printed {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasureError(f"'{name}' is not a number: {found[0]}") from error
