from susquad.bands import capture_mhz, highest_ghz, kvco_mhz_v, lowest_ghz, nearest_band, overlap_pct
from susquad.clocks import PhaseErrors, duty_cycle, duty_cycles, phase_errors, worst_duty
from susquad.errors import BandTableError, MeasurementError, PhaseOrderError, SettleError, WaveformError
from susquad.settle import output_settle_time, settle_time_ns, worse_settle_ns
from susquad.waveform import crossings, frequency, load

__all__ = [
    "BandTableError",
    "MeasurementError",
    "PhaseErrors",
    "PhaseOrderError",
    "SettleError",
    "WaveformError",
    "capture_mhz",
    "crossings",
    "duty_cycle",
    "duty_cycles",
    "frequency",
    "highest_ghz",
    "kvco_mhz_v",
    "load",
    "lowest_ghz",
    "nearest_band",
    "output_settle_time",
    "overlap_pct",
    "phase_errors",
    "settle_time_ns",
    "worse_settle_ns",
    "worst_duty",
]
