"""Gain calibration at test."""

CLIPPED = (0, 255)


class CalibrationError(ValueError):
    pass


def choose_gain(readings, pedestal, target_lsb=40.0):
    """Pick the gain code whose pedestal-subtracted reading lies nearest the target.

    readings maps gain code to the raw ADC code of the calibration charge.
    A clipped reading (0 or 255) is never chosen, and a tie goes to the lower gain code.
    """
    if not readings:
        raise CalibrationError("no calibration readings")
    if pedestal in CLIPPED:
        raise CalibrationError(f"pedestal code {pedestal} is clipped")

    usable = {gain: code for gain, code in readings.items() if code not in CLIPPED}
    if not usable:
        raise CalibrationError("every calibration reading is clipped")

    def distance(gain):
        return abs(usable[gain] - pedestal - target_lsb), gain

    return min(usable, key=distance)
