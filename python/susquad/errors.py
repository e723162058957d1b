class MeasurementError(ValueError):
    pass


class WaveformError(MeasurementError):
    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = str(path)
        self.reason = reason


class PhaseOrderError(MeasurementError):
    pass


class SettleError(MeasurementError):
    pass


class BandTableError(MeasurementError):
    pass


class StopError(MeasurementError):
    pass


class StartError(MeasurementError):
    pass
