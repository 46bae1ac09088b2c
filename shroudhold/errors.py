# Measurement errors

import sys


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked of it."""


def report(program, action, failure=1):
    """Run action, and turn a MeasurementError into a message and an exit status."""
    try:
        action()
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return failure
    return 0
