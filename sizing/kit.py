# ------------------------------------------------------------------------------
# kit.py
# SG13G2 corner headers and ngspice runner for sizing
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# ------------------------------------------------------------------ corners
# name: (mos, res/cap/hbt, vdd, temp)
CORNERS = {
    "tt":      ("tt", "typ", 2.5,   27),
    "ss_hot":  ("ss", "wcs", 2.375, 85),
    "ss_cold": ("ss", "wcs", 2.375, -20),
    "ff_cold": ("ff", "bcs", 2.625, -20),
    "ff_hot":  ("ff", "bcs", 2.625, 85),
}


def header(corner):
    mos, rch, vdd, temp = CORNERS[corner]
    lines = [
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{rch}",
        f".lib {MODELS}/cornerCAP.lib cap_{rch}",
        f".lib {MODELS}/cornerHBT.lib hbt_{rch}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".options savecurrents=0",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    text = "set num_threads=1\nset ngbehavior=hsa\n"
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        text += f"osdi '{OSDI / name}'\n"
    pathlib.Path(folder, ".spiceinit").write_text(text)


def run(deck_text, folder, name="run"):
    """Run one deck in batch mode and return its stdout; raise on an ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted", log, re.M):
        raise RuntimeError(f"ngspice failed on {deck}: see {folder / (name + '.log')}")
    return log


def values(log):
    """Every 'name = number' line that a deck printed."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return found
