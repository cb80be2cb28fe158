"""ngspice runs and their figures"""

import math
import os
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERRORS = ("error", "fatal", "aborted", "timestep too small", "singular matrix", "no such vector",
          "unknown model type")


class SimulationError(RuntimeError):
    pass


def figures(log, names):
    """Named figures printed as 'name = number', each once and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"unparsed figure line: {line.strip()}") from error
            if not math.isfinite(value):
                raise SimulationError(f"figure {match.group(1)} is not finite: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return found


def check_log(log):
    """Raise on any ngspice error line."""
    for line in log.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ERRORS) and "warning" not in lowered:
            raise SimulationError(f"ngspice: {line.strip()}")


def spiceinit(folder):
    """Load the kit's compact models, one thread."""
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(name, text, folder, names, limit_s=900):
    """Write NAME.sp, run it in batch mode and return its figures."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=limit_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: no result within {limit_s} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log)
    return figures(log, names)
