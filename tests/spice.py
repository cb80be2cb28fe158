"""Run a project deck in ngspice outside signoff, at the typical corner."""

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def typical_header(vdd=1.2, temp=27):
    models = KIT / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".param vdd={vdd}",
        f".temp {temp}",
    ])


def run_deck(deck, folder, includes=(), limit_s=600):
    """Write the deck into folder with models and includes, run it, return the log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = KIT / "osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi '{osdi}/psp103.osdi'\n"
        f"osdi '{osdi}/r3_cmc.osdi'\n")
    text = pathlib.Path(deck).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    parts = [title, typical_header()]
    for include in includes:
        parts.append(pathlib.Path(include).read_text().replace("$ROOT", str(ROOT)))
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".include "))
    parts.append(body)
    (folder / "run.sp").write_text("\n".join(parts) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=limit_s)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{log[-2000:]}")
    return log
