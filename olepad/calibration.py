"""Gain calibration at test."""

CLIPPED = (0, 255)
TARGET_LSB = 40.0


class CalibrationError(ValueError):
    pass


def choose_gain(readings, target_lsb=TARGET_LSB):
    """Pick the gain code whose pedestal-subtracted reading lies nearest the target.

    readings maps gain code to (pedestal code, calibration code). A reading with
    either code clipped (0 or 255) is never chosen, and a tie goes to the lower gain code.
    """
    if not readings:
        raise CalibrationError("no calibration readings")

    usable = {gain: codes for gain, codes in readings.items()
              if codes[0] not in CLIPPED and codes[1] not in CLIPPED}
    if not usable:
        raise CalibrationError("every calibration reading is clipped")

    def distance(gain):
        pedestal, code = usable[gain]
        return abs(code - pedestal - target_lsb), gain

    return min(usable, key=distance)
