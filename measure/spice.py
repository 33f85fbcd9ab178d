# ============================================================================
# spice.py  ngspice runs of the command benches
# ============================================================================
import os
import re
import subprocess
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

from measure.waveform import MeasureError

# When every homotopy fails, ngspice falls back to a transient operating point,
# which gave the core an I_OUT of -360 nA in one block run
FAILURE  = re.compile(r"error|abort|too small|singular|source stepping failed", re.IGNORECASE)

# Under mismatch the transient fallback can also land on a wrong state (I_OUT
# of 455 nA where 0.87 nA is right), so a run that takes it fails. ngspice 45
# prints the line as "Note: Transient op started".
FALLBACK = re.compile(r"^\s*(?:Note:\s*)?Transient op started", re.MULTILINE)
ANALYSIS = re.compile(r"^\s*Doing analysis at TEMP = (\S+)", re.MULTILINE)

TEMPERATURE_TOLERANCE = 1e-6

# A deck's text and the analysis temperatures its log must show, in order
Deck = namedtuple("Deck", "text temperatures")


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
def environment():
    """Run folder, header, netlist and supply of a command bench run."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    directory = os.environ["SIGNOFF_DIR"]
    if not os.path.isdir(directory):
        raise MeasureError(f"SIGNOFF_DIR {directory} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name} {os.environ[name]} is not a file")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd


def read_bench(path, marker):
    """Lines of a SPICE file that must hold a line starting with the marker."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not any(line.lower().startswith(marker) for line in lines):
        raise MeasureError(f"{path} holds no {marker}")
    return lines


def strip_includes(path, marker):
    """A SPICE file without its .include lines; it must hold the marker."""
    lines = read_bench(path, marker)
    return "".join(line for line in lines if not line.lower().startswith(".include"))


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def analysis_temperatures(text):
    """Temperatures in C of every analysis in an ngspice log, in order."""
    found = []
    for value in ANALYSIS.findall(text):
        try:
            found.append(float(value))
        except ValueError:
            raise MeasureError(f"analysis temperature {value!r} is not a number") from None
    return found


def check_temperatures(deck, text, expected):
    """A missing, extra or wrong analysis temperature fails."""
    found = analysis_temperatures(text)
    if len(found) != len(expected) or any(
            abs(ran - meant) > TEMPERATURE_TOLERANCE for ran, meant in zip(found, expected)):
        ran = ", ".join(f"{celsius:g}" for celsius in found) or "none"
        meant = ", ".join(f"{celsius:g}" for celsius in expected)
        raise MeasureError(f"{deck} ran its analyses at {ran} C, meant {meant} C")


def log_failure(deck, text, returncode=0):
    """Why a run of the deck failed, from its exit code and log; None if it did not.

    The transient fallback is named first, because it is what can leave the
    run in a wrong state, and the failed stepping before it is given as its
    cause.
    """
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if FALLBACK.search(text):
        after = f" after {failures[0]}" if failures else ""
        return (f"{deck}: an operating point fell back to a transient run "
                f"(Transient op started){after}, which can settle in a wrong state")
    if returncode != 0 or failures or not text:
        return f"{deck}: {failures[0] if failures else f'exit {returncode}'}"
    return None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_ngspice(directory, deck, temperatures):
    """Run one deck in batch mode on one thread; any error in its log fails."""
    log = deck.replace(".sp", ".log")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=directory,
                                env=environment, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice: {error.strerror}") from None
    try:
        with open(os.path.join(directory, log), errors="replace") as handle:
            text = handle.read()
    except OSError:
        text = ""
    reason = log_failure(deck, text, result.returncode)
    if reason:
        raise MeasureError(reason)
    check_temperatures(deck, text, temperatures)


def run_decks(directory, decks, jobs=1):
    """Write and run decks, at most jobs at once, in the order given."""
    for name, deck in decks.items():
        with open(os.path.join(directory, name), "w") as handle:
            handle.write(deck.text)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(run_ngspice, directory, name, deck.temperatures)
                for name, deck in decks.items()]
        errors = []
        for run in runs:
            try:
                run.result()
            except MeasureError as error:
                errors.append(str(error))
    if errors:
        raise MeasureError("; ".join(errors))
