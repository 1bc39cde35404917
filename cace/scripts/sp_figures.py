# ============================================================================
# sp_figures.py    figures of the sp bench for CACE
# ============================================================================
#
# CACE calls postprocess after each run of templates/sp.sch. It runs the
# project's own benches/sp_post.tcl on the sweeps that the run wrote, with
# the temperature of the run's corner file, and returns its figures. A run
# without a figure raises, so that CACE marks the row as failed.

import os
import re
import subprocess

NAMES = ["s21_db", "nf_db", "s22_db", "zin_re", "zin_im", "s11_max_db", "mu_min", "k_min"]


def corner_temperature(root, corner):
    path = os.path.join(root, "cace", "corners", corner + ".spice")
    with open(path) as corner_file:
        for line in corner_file:
            found = re.match(r"^\.temp\s+(\S+)\s*$", line)
            if found:
                return found.group(1)
    raise RuntimeError(f"{path} has no .temp line")


def postprocess(results, conditions):
    root = conditions["root"]
    environment = dict(os.environ)
    environment["SIGNOFF_DIR"] = conditions["simpath"]
    environment["SIGNOFF_TEMP"] = corner_temperature(root, conditions["corner"])
    run = subprocess.run(
        ["tclsh", os.path.join(root, "benches", "sp_post.tcl")],
        env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"sp_post.tcl failed: {run.stderr.strip()}")
    figures = {}
    for line in run.stdout.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            figures[found.group(1)] = [float(found.group(2))]
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise RuntimeError(f"sp_post.tcl printed no {', '.join(missing)}")
    return {name: figures[name] for name in NAMES}
