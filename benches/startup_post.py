import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from susquad import settle, waveform
from susquad.errors import SettleError

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

times = {}
for case, prefix in (("latched", "l"), ("cold", "c")):
    names = [f"v({prefix}{phase})" for phase in (0, 90, 180, 270)]
    time, columns = waveform.load(folder / f"startup_{case}.txt", names)
    try:
        times[case] = settle.settle_time_ns(time, [columns[name] for name in names], 0.0, vdd)
    except SettleError as error:
        # an output that never settles is reported at the record length, a lower bound
        times[case] = time[-1] * 1e9
        print(f"# {case}: {error}; settle time is at least the {times[case]:.1f} ns record")
    print(f"settle_{case}_ns = {times[case]:.4f}")

print(f"settle_ns = {settle.worse_settle_ns(times['cold'], times['latched']):.4f}")
