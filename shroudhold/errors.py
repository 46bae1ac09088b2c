# Measurement errors


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked of it."""
