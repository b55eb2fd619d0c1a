"""Tests of the DAC linearity measurement."""

import numpy
import pytest

from tools import dnl

UNIT = 2.645e-15
VREF_MV = 268.0
PARASITIC = 50e-15


def ideal_transitions(lsb=0.5e-3, start=0.3):
    found = numpy.full(dnl.CODES, numpy.nan)
    found[1:] = start + lsb * numpy.arange(1, dnl.CODES)
    return found


def quantize(va, found):
    """Code of each VA for the transitions given, as the SAR would give it."""
    return numpy.searchsorted(found[1:], va, side="right")


def steps_text(caps_p, caps_n, parasitic=PARASITIC, drop=None, replace=None):
    lines = ["ngspice output", f"c_unit_ff = {UNIT * 1e15:.10e}", f"vref_mv = {VREF_MV:.10e}",
             "msb_dnl_lsb = 1.0000000000e-03"]
    for side, caps in (("p", caps_p), ("n", caps_n)):
        total = sum(caps) + UNIT + parasitic
        for bit, cap in enumerate(caps):
            lines.append(f"step_{side}_{bit}_mv = {cap * VREF_MV / total:.10e}")
        lines.append(f"step_{side}_all_mv = {sum(caps) * VREF_MV / total:.10e}")
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " ") else line for line in lines]
    return "\n".join(lines) + "\n"


def binary_caps(error_units=None):
    caps = [UNIT * 2 ** bit for bit in range(dnl.BITS)]
    for bit, units in (error_units or {}).items():
        caps[bit] += units * UNIT
    return caps


def test_ideal_ramp_has_no_dnl_or_inl():
    print("an ideal ramp of transitions gives zero DNL and INL")
    dnl_values, inl_values, lsb = dnl.dnl_inl(ideal_transitions())
    assert lsb == pytest.approx(0.5e-3)
    assert numpy.nanmax(numpy.abs(dnl_values)) < 1e-9
    assert numpy.nanmax(numpy.abs(inl_values)) < 1e-9
    assert numpy.isnan(dnl_values[0]) and numpy.isnan(dnl_values[1023]) and numpy.isnan(inl_values[0])


def test_doubled_code_width_gives_dnl_of_one():
    print("code 300 twice as wide gives DNL +1 there and a step of 1 in the INL")
    found = ideal_transitions(lsb=1.0, start=0.0)
    found[301:] += 1.0
    dnl_values, inl_values, lsb = dnl.dnl_inl(found)
    assert lsb == pytest.approx(1023 / 1022)
    assert dnl_values[300] == pytest.approx(2 * 1022 / 1023 - 1, abs=1e-9)
    assert dnl_values[299] == pytest.approx(1022 / 1023 - 1, abs=1e-9)
    assert inl_values[301] - inl_values[300] == pytest.approx(dnl_values[300], abs=1e-9)
    assert inl_values[1] == pytest.approx(0, abs=1e-9) and inl_values[1023] == pytest.approx(0, abs=1e-9)
    assert dnl.worst(dnl_values) == (300, pytest.approx(dnl_values[300]))


def test_narrow_code_gives_negative_dnl():
    print("code 700 half as wide gives DNL -0.5 there")
    found = ideal_transitions(lsb=1.0, start=0.0)
    found[701:] -= 0.5
    dnl_values, _, _ = dnl.dnl_inl(found)
    assert dnl_values[700] == pytest.approx(0.5 * 1022 / 1021.5 - 1, abs=1e-9)


def test_sweep_finds_doubled_code_and_missing_code():
    print("a fine sweep over a converter with code 300 doubled and code 600 missing")
    found = ideal_transitions(lsb=1.0, start=0.0)
    found[301:] += 1.0
    found[600] = found[601]
    va = numpy.linspace(-2, 1030, 200001)
    codes = quantize(va, found)
    assert codes[0] == 0 and codes[-1] == 1023 and 600 not in codes
    measured = dnl.transitions(codes, va)
    dnl_values, _, lsb = dnl.dnl_inl(measured)
    resolution = dnl.resolution_lsb(codes, va, lsb)
    assert resolution < 0.01
    assert dnl_values[300] == pytest.approx(1.0, abs=resolution + 0.002)
    assert dnl_values[600] == pytest.approx(-1.0, abs=1e-12)
    assert dnl_values[599] == pytest.approx(1.0, abs=resolution + 0.002)
    assert abs(dnl_values[100]) < resolution


def test_worst_picks_largest_magnitude_in_both_orders():
    print("the worst of unequal values keeps its sign, whichever comes first")
    assert dnl.worst(numpy.array([numpy.nan, 0.2, -0.5, numpy.nan])) == (2, -0.5)
    assert dnl.worst(numpy.array([numpy.nan, -0.5, 0.2, numpy.nan])) == (1, -0.5)
    assert dnl.worst(numpy.array([0.5, -0.2])) == (0, 0.5)
    assert dnl.worst(numpy.array([-0.2, 0.5])) == (1, 0.5)
    with pytest.raises(ValueError, match="no value"):
        dnl.worst(numpy.array([numpy.nan, numpy.nan]))


def test_capacitances_known_answer():
    print("capacitors and parasitic come back from the steps of a known array")
    caps_p = binary_caps({9: 0.5, 8: -0.5})
    caps_n = binary_caps({0: 0.25, 1: -0.25})
    values = dnl.capacitances(dnl.read_steps(steps_text(caps_p, caps_n)))
    for bit in range(dnl.BITS):
        assert values[f"cap_p_{bit}"] == pytest.approx(caps_p[bit], rel=1e-7)
        assert values[f"cap_n_{bit}"] == pytest.approx(caps_n[bit], rel=1e-7)
    assert values["cap_p_dummy"] == pytest.approx(UNIT) and values["cap_n_dummy"] == pytest.approx(UNIT)
    assert values["parasitic_p"] == pytest.approx(PARASITIC, rel=1e-5)
    assert values["parasitic_n"] == pytest.approx(PARASITIC, rel=1e-5)


def test_capacitances_parasitic_scales():
    print("a parasitic of 300 fF comes back as 300 fF, not half or double")
    values = dnl.capacitances(dnl.read_steps(steps_text(binary_caps(), binary_caps(), parasitic=300e-15)))
    assert values["parasitic_p"] == pytest.approx(300e-15, rel=1e-5)


def test_steps_that_do_not_add_up_fail():
    print("an all-bits step 1 LSB off the sum of single steps must fail")
    text = steps_text(binary_caps(), binary_caps())
    steps = dnl.read_steps(text)
    steps["step_p_all_mv"] *= 1 + 1 / 1023
    with pytest.raises(ValueError, match="add up"):
        dnl.capacitances(steps)


def test_missing_step_line_fails():
    print("a missing step line must fail")
    with pytest.raises(ValueError, match="missing: step_n_3_mv"):
        dnl.read_steps(steps_text(binary_caps(), binary_caps(), drop="step_n_3_mv"))


def test_garbled_step_line_fails():
    print("a garbled step value must fail")
    with pytest.raises(ValueError, match="garbled"):
        dnl.read_steps(steps_text(binary_caps(), binary_caps(), replace=("step_p_2_mv", "step_p_2_mv = 1.0x7")))
    with pytest.raises(ValueError, match="garbled"):
        dnl.read_steps(steps_text(binary_caps(), binary_caps(), replace=("step_p_2_mv", "step_p_2_mv =")))
    with pytest.raises(ValueError, match="not a number"):
        dnl.read_steps(steps_text(binary_caps(), binary_caps(), replace=("step_p_2_mv", "step_p_2_mv = nan")))


def test_negative_step_fails():
    print("a negative step must fail")
    with pytest.raises(ValueError, match="not positive"):
        dnl.read_steps(steps_text(binary_caps(), binary_caps(), replace=("step_n_9_mv", "step_n_9_mv = -1.3e+02")))


def test_parameter_file_replaces_only_capacitors():
    print("the parameter file keeps every other line and needs every capacitor")
    nominal = "temp_c = 27\ncap_p_0 = 1e-15\nparasitic_p = 3e-13\nvr = 0.6\n"
    text = dnl.parameter_file(nominal, {"cap_p_0": 2.5e-15, "parasitic_p": 5e-14})
    assert text == "temp_c = 27\ncap_p_0 = 2.500000000e-15\nparasitic_p = 5.000000000e-14\nvr = 0.6\n"
    with pytest.raises(ValueError, match="cap_n_0"):
        dnl.parameter_file(nominal, {"cap_p_0": 2.5e-15, "cap_n_0": 2.5e-15})


def test_conversions_read_and_checked():
    print("the sweep's conversions are read, and a short or garbled sweep fails")
    codes, va = dnl.read_conversions("conversion 0 0 0.300000000\nconversion 1 1 0.300600000\nconversions = 2\n")
    assert list(codes) == [0, 1] and va[1] == pytest.approx(0.3006)
    with pytest.raises(ValueError, match="announced"):
        dnl.read_conversions("conversion 0 0 0.300000000\nconversions = 2\n")
    with pytest.raises(ValueError, match="garbled"):
        dnl.read_conversions("conversion 0 0 0.3 extra\nconversions = 1\n")


def test_sweep_must_cover_both_ends_and_never_fall():
    print("a sweep that misses code 1023 or falls back must fail")
    va = numpy.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="not 0 to 1023"):
        dnl.transitions(numpy.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]), va)
    with pytest.raises(ValueError, match="fall"):
        dnl.transitions(numpy.array([0, 100, 200, 300, 250, 400, 500, 600, 700, 800, 1023]), va)
