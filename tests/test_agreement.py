"""Tests of the model bench's extractors."""

import numpy as np
import pytest

from olepad import agreement, channel, dacbench, stimulus
from olepad.agreement import AgreementError

GAIN = 4e-6
BASELINE = 0.45
RESET_LEVEL = 0.43
TAU_HOLD = 80e-9
TAU_RESET = 2e-9
TAU_SOFT = 200e-9


def csa_waves(gain=GAIN, stop=agreement.STOP):
    """A CSA output with known gain and time constants on the model bench's schedule."""
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    out = np.full(time.size, BASELINE)
    step = agreement.STEP

    # first charge, settling in hold
    start = agreement.CHARGE + stimulus.PULSE_WIDTH
    held = BASELINE + gain * agreement.GAIN_ELECTRONS
    rising = time >= start
    out[rising] = held - (held - BASELINE) * np.exp(-(time[rising] - start) / TAU_HOLD)

    # two resets: the wide step falls to the reset level, the soft step holds it
    drained = agreement.FIRST_RESET + 2 * step - (agreement.SOFT_CHARGE + stimulus.PULSE_WIDTH / 2)
    residual = gain * agreement.SOFT_ELECTRONS * np.exp(-drained / TAU_SOFT)
    for moment, before, after in ((agreement.FIRST_RESET, held, BASELINE + residual),
                                  (agreement.SECOND_RESET, BASELINE + residual, BASELINE)):
        wide = (time >= moment) & (time < moment + step)
        out[wide] = RESET_LEVEL + (before - RESET_LEVEL) * np.exp(-(time[wide] - moment) / TAU_RESET)
        out[(time >= moment + step) & (time < moment + 2 * step)] = RESET_LEVEL
        release = moment + 2 * step
        later = time >= release
        out[later] = after - (after - RESET_LEVEL) * np.exp(-(time[later] - release) / 20e-9)
    return {"time": time, "v(out)": out}


def test_csa_figures_of_known_waveform():
    print("CSA output of 4 uV/e, 80 ns hold, 2 ns wide step, 200 ns soft step")
    figures = agreement.csa_figures(csa_waves())
    assert figures["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["baseline"] == pytest.approx(BASELINE, abs=1e-5)
    assert figures["tau_hold"] == pytest.approx(TAU_HOLD, rel=0.05)
    assert figures["tau_reset"] == pytest.approx(TAU_RESET, rel=0.25)
    assert figures["tau_soft"] == pytest.approx(TAU_SOFT, rel=0.05)


def test_csa_figures_fail_on_bad_waveforms():
    print("a falling output and a truncated run")
    with pytest.raises(AgreementError):
        agreement.csa_figures(csa_waves(gain=-GAIN))
    waves = csa_waves()
    keep = waves["time"] < 4.0e-6
    with pytest.raises(AgreementError):
        agreement.csa_figures({name: values[keep] for name, values in waves.items()})


def dac_waves(weights, attenuation=0.8, injection=0.2e-3):
    """Top plate of a DAC with known bit weights on the weights deck's schedule."""
    time = np.arange(0, dacbench.vped_moment() + 2 * dacbench.BIT_TIME, 1e-9)
    vped = np.where(time < dacbench.vped_moment(), dacbench.VPED, dacbench.VPED + dacbench.VPED_STEP)
    vin = np.full(time.size, dacbench.VPED)
    level = np.zeros(time.size)
    for bit, (rise, fall) in dacbench.bit_schedule().items():
        level[(time >= rise) & (time < fall)] += weights[bit]
    top = dacbench.VCM + injection + attenuation * (vped - vin + dacbench.SPAN * level)
    return {"time": time, "v(top)": top, "v(vcm)": np.full(time.size, dacbench.VCM), "v(vped)": vped,
            "v(vrefh)": np.full(time.size, dacbench.VPED + dacbench.SPAN), "v(vin)": vin}


def test_dac_weights_of_known_array():
    print("DAC with bit 6 at 63 units and the others binary")
    weights = {bit: 2 ** bit / 256 for bit in range(8)}
    weights[6] = 63 / 256
    found, attenuation, injection = dacbench.weights(dac_waves(weights))
    for bit in range(8):
        assert found[bit] == pytest.approx(weights[bit], rel=1e-6)
    assert attenuation == pytest.approx(0.8)
    assert injection == pytest.approx(0.2e-3, abs=1e-9)


def test_dac_weights_fail_on_a_dead_bit():
    print("a bit that moves the top plate the wrong way")
    weights = {bit: 2 ** bit / 256 for bit in range(8)}
    weights[3] = -weights[3]
    with pytest.raises(dacbench.DacError):
        dacbench.weights(dac_waves(weights))


def plan():
    schedule = channel.Plan(22)
    schedule.pedestal("pedestal", channel.EARLIEST_PEDESTAL)
    schedule.hit("signal", 15000)
    return schedule


def test_model_codes_by_window():
    print("one strobe in each window, then two in one")
    schedule = plan()
    middles = [0.5 * (window["start"] + window["stop"]) for window in schedule.windows]
    found = {"valid": [(middles[0], 19), (middles[1], 48)]}
    assert agreement.model_codes(found, schedule) == {"pedestal": 19, "signal": 48}
    found["valid"].append((middles[1] + 1e-9, 50))
    with pytest.raises(AgreementError):
        agreement.model_codes(found, schedule)


def test_start_release_is_the_last_before_arm():
    print("releases at edges 3 and 22, armed after 22")
    found = {"release": [700.5e-9, 4500.5e-9, 9000.5e-9], "arm": [4700.5e-9]}
    assert agreement.start_release(found) == 22
    with pytest.raises(AgreementError):
        agreement.start_release({"release": [700.5e-9], "arm": []})
