import json
import os
import subprocess
import tempfile
from pathlib import Path

SCRIPT = Path(__file__).parent / "klayout" / "pcells.py"


class DevicesError(Exception):
    pass


def variant_name(kind, w, l):
    return f"{kind}_w{w:g}_l{l:g}".replace(".", "p")


def variants(circuit):
    seen = {}
    for finger in circuit.fingers():
        name = variant_name(finger.kind, finger.w, finger.l)
        seen.setdefault(name, {"name": name, "kind": finger.kind, "w": finger.w, "l": finger.l})
    return sorted(seen.values(), key=lambda entry: entry["name"])


def generate(wanted, output, kit_root, klayout, timeout=300):
    """Draw each variant with the kit's SG13_dev PCells in klayout -zz; writes output only on success."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=output.parent) as work:
        listing = Path(work) / "variants.json"
        listing.write_text(json.dumps(wanted))
        partial = Path(work) / output.name
        # the kit's PCell library writes its preprocessed modules under a fixed name in the temporary folder,
        # so two builds at once would delete each other's; each run gets a folder of its own
        env = dict(os.environ, KLAYOUT_PATH=str(Path(kit_root) / "libs.tech" / "klayout"), TMPDIR=work)
        env.pop("KLAYOUT_HOME", None)
        try:
            run = subprocess.run([klayout, "-zz", "-rd", f"variants={listing}", "-rd", f"output={partial}",
                                  "-r", str(SCRIPT)], env=env, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise DevicesError(f"klayout did not finish within {timeout} s") from None
        if run.returncode != 0 or not partial.is_file():
            raise DevicesError(f"klayout failed (exit {run.returncode}): {(run.stderr or run.stdout).strip()[-2000:]}")
        os.replace(partial, output)
    return output
