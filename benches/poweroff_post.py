import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import waveform
from susquad.errors import MeasurementError

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
OUTPUTS = ("v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "v(fdiv)")

# the held state must come from a converged operating point, since a failed
# one silently turns into a transient start with latches left anywhere
log = (folder / "run.log").read_text(errors="replace")
failed = [line for line in log.splitlines() if re.search(r"source stepping failed|transient op started|no convergence", line, re.I)]
if failed:
    sys.exit(f"operating point with en low did not converge: {failed[0].strip()}")

time, waves = waveform.load(folder / "poweroff.txt", list(OUTPUTS) + ["v(xip.vring)"])
window = time >= 0.5e-9
if window.sum() < 8:
    raise MeasurementError("too few samples in the held window")

# one figure covers level and stillness, since a toggling output passes 0.1 V
level = max(float(np.max(np.abs(waves[name][window]))) for name in OUTPUTS)
print(f"out_level_v = {level:.4f}")
print(f"vring_off_v = {float(np.max(np.abs(waves['v(xip.vring)'][window]))):.4f}")
