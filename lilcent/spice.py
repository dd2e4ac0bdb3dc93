import subprocess
from pathlib import Path


def run(deck, folder, error, timeout):
    """ngspice in batch mode on deck, run in folder; the output is kept beside the deck as .log, and error
    is raised when ngspice is missing, overruns timeout or exits non-zero."""
    deck = Path(deck)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise error("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice did not finish {deck.name} within {timeout} s") from None
    output = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(output)
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode} on {deck}; see {deck.with_suffix('.log')}")
    return output
