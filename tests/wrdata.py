"""Sweeps written as ngspice's wrdata writes them, and a post script run as signoff
runs it, for the post scripts' tests."""
import os
import subprocess
import sys
from pathlib import Path


def write(path, f, mag, ph):
    """As wrdata writes it, with wr_singlescale and wr_vecnames."""
    rows = "".join(f" {a:.10e}  {b:.10e}  {c:.10e} \n" for a, b, c in zip(f, mag, ph))
    Path(path).write_text(" frequency         mag               ph               \n" + rows)


def run_post(script, folder, vdd, extra=None):
    """Run a post script on the run folder, with SIGNOFF_VDD set unless vdd is None, and
    the variables of extra (such as SIGNOFF_TEMP) besides."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    env.update(extra or {})
    return subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
