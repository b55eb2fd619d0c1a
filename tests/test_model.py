"""Tests of the model's parameter extraction."""

import math

import numpy
import pytest

from tools import model

LAW = {"core_is": 6.7e-17, "core_nf": 1.008, "core_ise": 1e-14, "core_ne": 1.67, "core_ikf": 5e-3}


def law_points(law, temp_c=27.0):
    currents = numpy.logspace(-8, math.log10(2e-4), 27)
    return currents, model.law_voltage(currents, law, model.thermal_voltage(temp_c))


def test_core_law_is_recovered():
    print("fitting a known Gummel-Poon law")
    currents, voltages = law_points(LAW)
    law, worst_mv = model.fit_core_law(currents, voltages, 27.0)
    assert worst_mv < 0.01
    assert law["core_nf"] == pytest.approx(LAW["core_nf"], rel=2e-3)
    assert law["core_ne"] == pytest.approx(LAW["core_ne"], rel=0.05)
    assert law["core_ikf"] == pytest.approx(LAW["core_ikf"], rel=0.1)


def test_core_law_follows_a_doubled_saturation_current():
    print("fitting a law with twice the saturation current")
    doubled = dict(LAW, core_is=2 * LAW["core_is"], core_ise=2 * LAW["core_ise"])
    currents, voltages = law_points(doubled)
    law, worst_mv = model.fit_core_law(currents, voltages, 27.0)
    vt = model.thermal_voltage(27.0)
    shift = model.law_voltage([1e-6], LAW, vt)[0] - model.law_voltage([1e-6], law, vt)[0]
    assert worst_mv < 0.01
    assert shift == pytest.approx(vt * math.log(2), rel=0.02)


def test_core_law_needs_points():
    print("refusing a core law from too few points")
    with pytest.raises(ValueError):
        model.fit_core_law([1e-6, 2e-6], [0.6, 0.62], 27.0)
    with pytest.raises(ValueError):
        model.fit_core_law([-1e-6] * 10, [0.6] * 10, 27.0)


def amplifier_points(gain, offset):
    points = []
    for current, vin in ((1e-8, 0.49), (1e-7, 0.55), (1.4e-6, 0.62), (1e-5, 0.67), (2e-4, 0.75)):
        points.append({"iin": current, "vin": vin, "vref_core": 0.62, "vr": 0.619,
                       "va": 0.619 + gain * (vin - 0.62) + offset, "vref": 0.268})
    return points


def test_amplifier_gain_and_offset():
    print("fitting an amplifier of gain 2 and 1 mV offset")
    parameters, worst_mv = model.amplifier_parameters(amplifier_points(2.0, 1e-3), 27.0)
    assert parameters["dda_gain"] == pytest.approx(2.0, rel=1e-6)
    assert parameters["dda_offset"] == pytest.approx(1e-3, abs=1e-9)
    assert parameters["k_ratio"] == pytest.approx(0.268 / model.thermal_voltage(27.0))
    assert worst_mv < 1e-6


def test_amplifier_with_a_swapped_sign_fails():
    print("refusing an inverting amplifier")
    with pytest.raises(ValueError):
        model.amplifier_parameters(amplifier_points(-2.0, 0.0), 27.0)


def test_dac_parasitics():
    print("recovering 1.2 pF of top-plate parasitics")
    unit, vref = 2.645e-15, 0.27
    step_p = 1023 * unit * vref / (1024 * unit + 1.2e-12)
    step_n = -1023 * unit * vref / (1024 * unit + 0.6e-12)
    parameters, _ = model.dac_parameters({"unit_cap": unit, "vref": vref, "step_p": step_p, "step_n": step_n})
    assert parameters["parasitic_p"] == pytest.approx(1.2e-12, rel=1e-6)
    assert parameters["parasitic_n"] == pytest.approx(0.6e-12, rel=1e-6)
    assert parameters["cap_p_9"] == pytest.approx(512 * unit)
    assert parameters["cap_n_dummy"] == pytest.approx(unit)


def test_dac_step_of_the_wrong_sign_fails():
    print("refusing a top plate that moved the wrong way")
    with pytest.raises(ValueError):
        model.dac_parameters({"unit_cap": 2.6e-15, "vref": 0.27, "step_p": -0.18, "step_n": -0.18})


def decisions(rising, falling, step=1e-5):
    ramp_up = [{"diff": -1e-3 + step * index, "out": 1.0 if -1e-3 + step * index >= rising else -1.0}
               for index in range(200)]
    ramp_down = [{"diff": 1e-3 - step * index, "out": -1.0 if 1e-3 - step * index <= falling else 1.0}
                 for index in range(200)]
    return ramp_up + ramp_down


def test_comparator_offset_in_both_orders():
    print("reading comparator thresholds of 0.3 and 0.1 mV, and 0.1 and 0.3 mV")
    assert model.comparator_offset(decisions(0.3e-3, 0.1e-3)) == pytest.approx(0.2e-3, abs=1e-5)
    assert model.comparator_offset(decisions(0.1e-3, 0.3e-3)) == pytest.approx(0.2e-3, abs=1e-5)
    assert model.comparator_offset(decisions(-0.3e-3, -0.5e-3)) == pytest.approx(-0.4e-3, abs=1e-5)


def test_comparator_that_never_turns_fails():
    print("refusing a comparator that never changed its decision")
    with pytest.raises(ValueError):
        model.comparator_offset([{"diff": 0.0, "out": -1.0}] * 400)


def test_garbled_and_missing_records_fail():
    print("refusing garbled and missing records")
    assert model.records("core iin=1e-6 vin=0.61 vref=0.62\n", "core")[0]["vin"] == 0.61
    with pytest.raises(ValueError):
        model.records("core iin=1e-6 vin=nonsense vref=0.62\n", "core")
    with pytest.raises(ValueError):
        model.records("amplifier iin=1e-6\n", "core")


def test_model_points_count():
    print("reading the model's printout")
    text = ("point iin=1e-06 conversion=0 code=478 fractional=477.8626 va=0.582590\n"
            "point iin=1e-06 conversion=1 code=478 fractional=477.8626 va=0.582590\n")
    assert model.model_points(text, 1) == [(1e-6, 478, 477.8626, 0.58259)]
    with pytest.raises(ValueError):
        model.model_points(text, 2)
    with pytest.raises(ValueError):
        model.model_points("points = 1\n", 1)


def test_agreement_in_both_orders():
    print("taking the distance between model and transistors")
    assert model.agreement(477.53, 477.34) == pytest.approx(0.19)
    assert model.agreement(477.34, 477.53) == pytest.approx(0.19)
    assert model.agreement(480.0, 477.0) == pytest.approx(3.0)


def test_trim_step_known_answer_and_sign():
    print("VREF 5.04 % above and 5.12 % below the default word gives -0.08 % a step")
    points = [{"word": 0.0, "vref": 0.268 * 1.0504}, {"word": 64.0, "vref": 0.268}, {"word": 127.0, "vref": 0.268 * 0.9488}]
    assert model.trim_step(points) == pytest.approx(-(0.0504 + 0.0512) / 127, rel=1e-9)
    rising = [dict(point, vref=2 * 0.268 - point["vref"]) for point in points]
    assert model.trim_step(rising) == pytest.approx((0.0504 + 0.0512) / 127, rel=1e-9)


def test_trim_step_needs_three_words():
    print("refusing a trim step without the default word, or one that does not move")
    with pytest.raises(ValueError):
        model.trim_step([{"word": 0.0, "vref": 0.28}, {"word": 127.0, "vref": 0.26}])
    with pytest.raises(ValueError):
        model.trim_step([{"word": 0.0, "vref": 0.268}, {"word": 64.0, "vref": 0.268}, {"word": 127.0, "vref": 0.268}])
