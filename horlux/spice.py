import os
import re
import subprocess
import tempfile
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the IHP SG13G2 kit cannot be found")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerHBT.lib").is_file():
        raise SimulationError(f"no SG13G2 ngspice models under {kit}")
    return kit


def spiceinit():
    kit = kit_root()
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        f"setcs sourcepath = ( $sourcepath {kit / 'models'} )",
    ]
    for model in ("psp103", "r3_cmc", "mosvar"):
        lines.append(f"osdi {kit / 'osdi' / (model + '.osdi')}")
    return "\n".join(lines) + "\n"


def run(deck, folder=None, name="deck.sp"):
    """Run a deck in batch mode and return its standard output.

    The deck is run in its own folder (a new one under the system's temporary
    folder unless given), which also gets the kit's .spiceinit, so that
    wrdata files land beside it. Any error line or a non-zero exit raises.
    """
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="horlux_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    errors = failures(log)
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[:5]) or log[-2000:]
        raise SimulationError(f"ngspice failed on {folder / name} (exit {result.returncode}):\n{detail}")
    return log


def failures(log):
    """Lines of an ngspice log that void the run.

    A transient that stops on 'Timestep too small' prints no error line, and
    the control section carries on with the record that it left, so the abort
    is looked for by name.
    """
    return [line for line in log.splitlines()
            if (re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower())
            or re.search(r"timestep too small|simulation\(s\) aborted", line, re.IGNORECASE)]


def figures(log, names):
    """Pick 'name = number' lines out of a log; every name must be there once at least."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found
