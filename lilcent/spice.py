import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters|could not find|"
                   r"unknown (model|subckt)", re.IGNORECASE | re.MULTILINE)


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


def printed(output, pattern, names, label, error):
    """The value printed once under each of names, by pattern's (name, value) groups; error otherwise."""
    found = {}
    for name, word in pattern.findall(output):
        found.setdefault(name, []).append(word)
    values = {}
    for name in names:
        words = found.get(name, [])
        if len(words) != 1:
            raise error(f"{label}: ngspice printed {name} {len(words)} times, not once")
        try:
            values[name] = float(words[0])
        except ValueError:
            raise error(f"{label}: ngspice printed {name} = {words[0]}") from None
    return values
