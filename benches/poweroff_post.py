import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import stop, waveform
from susquad.errors import MeasurementError

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
OUTPUTS = ("v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "v(fdiv)")

# held state from a converged operating point
stop.check_operating_point((folder / "run.log").read_text(errors="replace"))

time, waves = waveform.load(folder / "poweroff.txt", list(OUTPUTS) + ["v(xip.vring)"])
window = time >= 0.5e-9
if window.sum() < 8:
    raise MeasurementError("too few samples in the held window")

# one figure covers level and stillness, since a toggling output passes 0.1 V
level = max(float(np.max(np.abs(waves[name][window]))) for name in OUTPUTS)
print(f"out_level_v = {level:.4f}")
print(f"vring_off_v = {float(np.max(np.abs(waves['v(xip.vring)'][window]))):.4f}")
