"""Tests of the fractional code, the fit and the figures."""

import math

import pytest

from tests.synthetic import ideal_run
from tools import conversion, figures, mismatch
from tools.fit import Fit, measured_points, read, staleness, write


def run_folder(tmp_path, inputs, name="run_0", raw=None, **options):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / name).write_text(ideal_run(inputs, **options))
    lines = raw or [f"raw data={name} iin=1e-06 conversion={index} previous={index - 1}"
                    for index in range(1, len(inputs))]
    (tmp_path / "run.log").write_text("ngspice output\n" + "\n".join(lines) + "\n")
    return tmp_path


def test_fractional_code_known_answer(tmp_path):
    print("fractional code of an ideal conversion at 300.3 and 700.85")
    found = conversion.conversions(conversion.read_waveforms(run_folder(tmp_path, [300.3, 700.85]) / "run_0"))
    assert [one.code for one in found] == [300, 700]
    assert found[0].fractional == pytest.approx(299.8, abs=0.01)
    assert found[1].fractional == pytest.approx(700.35, abs=0.01)
    assert found[0].step_mv == pytest.approx(0.4, rel=0.01)


def test_fractional_code_does_not_depend_on_step(tmp_path):
    print("a doubled DAC step leaves the fractional code where it was")
    found = conversion.conversions(conversion.read_waveforms(run_folder(tmp_path, [123.6], step=0.8e-3) / "run_0"))
    assert found[0].fractional == pytest.approx(123.1, abs=0.01)


def test_trial_codes_msb_first():
    print("trial codes of 0b1010000001")
    codes = conversion.trial_codes(0b1010000001)
    assert codes[0] == 512 and codes[1] == 512 + 256 and codes[2] == 640 and codes[-1] == 0b1010000001


def test_falling_dac_fails():
    print("a DAC that falls with the code must fail")
    with pytest.raises(ValueError, match="does not rise"):
        conversion.fractional_code(300, [-(code - 300.3) * 1e-4 for code in conversion.trial_codes(300)], 0.3e-4)


def test_residue_out_of_range_fails():
    print("a final residue of ten LSB must fail")
    with pytest.raises(ValueError, match="residue"):
        conversion.fractional_code(300, [(code - 290) * 1e-4 for code in conversion.trial_codes(300)], 10e-4)


def test_clipped_end_codes():
    print("inputs beyond the ends give clipped end codes")
    low = conversion.fractional_code(0, [(code + 50) * 1e-4 for code in conversion.trial_codes(0)], 50e-4)
    assert low.clipped and low.fractional == 0.0 and low.residue_lsb == pytest.approx(-50)
    high = conversion.fractional_code(1023, [(code - 1070) * 1e-4 for code in conversion.trial_codes(1023)], -47e-4)
    assert high.clipped and high.fractional == 1023.0 and high.residue_lsb == pytest.approx(47)


def test_end_code_with_inward_residue_fails():
    print("code 0 with a residue pointing inward is a wrong search")
    with pytest.raises(ValueError, match="residue"):
        conversion.fractional_code(0, [(code - 10) * 1e-4 for code in conversion.trial_codes(0)], -10e-4)


def test_fit_through_known_points():
    print("a fit through 100 nA at code 100 and 100 uA at code 790")
    fit = Fit.through((100e-9, 100.0), (100e-6, 790.0))
    assert fit.slope == pytest.approx(230.0)
    assert fit.code(1e-6) == pytest.approx(330.0)
    assert fit.current(330.0) == pytest.approx(1e-6, rel=1e-9)
    assert fit.current(560.0) == pytest.approx(10e-6, rel=1e-9)


def test_fit_file_round_trip_and_staleness(tmp_path):
    print("fit file written, read back and checked for staleness")
    path = tmp_path / "fit.txt"
    write(Fit.through((100e-9, 100.0), (100e-6, 790.0)), path)
    fit = read(path)
    assert fit.slope == pytest.approx(230.0, abs=1e-3)
    assert staleness(fit, [(100e-9, 100.05), (100e-6, 789.8)]) == pytest.approx(0.2, abs=1e-3)
    assert staleness(fit, [(100e-9, 99.8), (100e-6, 790.05)]) == pytest.approx(0.2, abs=1e-3)


def test_fit_file_missing_key_fails(tmp_path):
    print("a fit file without a slope must fail")
    path = tmp_path / "fit.txt"
    path.write_text("offset_code = 100\nreference_a = 1.4e-6\n")
    with pytest.raises(ValueError, match="slope"):
        read(path)


def test_fit_file_garbled_fails(tmp_path):
    print("a garbled fit file must fail")
    path = tmp_path / "fit.txt"
    path.write_text("offset_code = 100\nslope 230\n")
    with pytest.raises(ValueError, match="unreadable"):
        read(path)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent.txt")


FIT_LINES = ["raw data=run_0 iin=1e-07 conversion=1 previous=0", "raw data=run_0 iin=0.0001 conversion=3 previous=2"]


def test_measured_points_need_both_currents(tmp_path):
    print("the fit bench must hold 100 nA and 100 uA")
    folder = run_folder(tmp_path, [100.4, 100.2, 790.5, 790.7], raw=FIT_LINES)
    low, high = measured_points(folder, (folder / "run.log").read_text())
    assert low == (100e-9, pytest.approx(99.7, abs=0.01)) and high == (100e-6, pytest.approx(790.2, abs=0.01))
    folder = run_folder(tmp_path, [100.4, 100.2], raw=FIT_LINES[:1])
    with pytest.raises(ValueError, match="must convert"):
        measured_points(folder, (folder / "run.log").read_text())


def test_clipped_fit_point_fails(tmp_path):
    print("a fit point beyond the low end must fail")
    folder = run_folder(tmp_path, [-20.0, -20.0, 790.5, 790.7], raw=FIT_LINES)
    with pytest.raises(ValueError, match="clipped"):
        measured_points(folder, (folder / "run.log").read_text())


def worst_pct(distance_lsb, slope=230.0):
    return 100 * (10 ** (distance_lsb / slope) - 1)


def test_error_pct_known_answer():
    print("a fractional code 1.5 LSB above the fit is 2 LSB from the far edge of its step, 2.02 % at 230 a decade")
    fit = Fit(330.0, 230.0, 1.4e-6)
    point = {"iin": fit.current(330.0)}
    found = figures.error_pct(point, conversion.Conversion(331, 331.5, 0.4, 1.0), fit)
    assert found == pytest.approx(worst_pct(2.0), rel=1e-9)
    assert found == pytest.approx(2.022, abs=1e-3)


def test_error_pct_both_signs_take_the_larger():
    print("a code 2 LSB below the fit counts the same as 2 LSB above, as the larger upward error")
    fit = Fit(330.0, 230.0, 1.4e-6)
    point = {"iin": fit.current(330.0)}
    above = figures.error_pct(point, conversion.Conversion(331, 331.5, 0.4, 1.0), fit)
    below = figures.error_pct(point, conversion.Conversion(328, 328.5, 0.4, 1.0), fit)
    assert above == pytest.approx(below, rel=1e-12)
    assert above > 100 * (1 - 10 ** (-2.0 / 230)) + 1e-3


def test_error_pct_sees_past_a_lucky_rounding():
    print("an integer code that expands exactly to the input still carries its fractional distance")
    fit = Fit(330.0, 230.0, 1.4e-6)
    point = {"iin": fit.current(330.0)}
    lucky = conversion.Conversion(330, 329.55, 0.4, 0.05)
    assert fit.current(lucky.code) == pytest.approx(point["iin"], rel=1e-12)
    assert figures.error_pct(point, lucky, fit) == pytest.approx(worst_pct(0.95), rel=1e-9)


def test_error_pct_of_a_clipped_code_fails():
    print("a clipped conversion has no fractional code, so its error must fail")
    fit = Fit(330.0, 230.0, 1.4e-6)
    with pytest.raises(ValueError, match="clipped"):
        figures.error_pct({"iin": 1e-9}, conversion.Conversion(0, 0.0, 0.4, -50.0, clipped=True), fit)


def test_worst_error_in_both_orders():
    print("the worst error is found whichever point comes first")
    fit = Fit(330.0, 230.0, 1.4e-6)
    near = ({"iin": fit.current(330.0)}, conversion.Conversion(330, 329.5, 0.4, 0.5))
    far = ({"iin": fit.current(330.0) * 1.03}, conversion.Conversion(330, 329.5, 0.4, 0.5))
    expected = worst_pct(230 * math.log10(1.03) + 1.0)
    assert figures.worst_error([near, far], fit) == pytest.approx(expected)
    assert figures.worst_error([far, near], fit) == pytest.approx(expected)


def test_worst_code_error_in_both_orders():
    fit = Fit(330.0, 230.0, 1.4e-6)
    one = ({"iin": fit.current(330.0)}, conversion.Conversion(331, 330.5, 0.4, 0.5))
    three = ({"iin": fit.current(500.0)}, conversion.Conversion(497, 496.5, 0.4, 0.5))
    assert figures.worst_code_error([one, three], fit) == pytest.approx(3.0)
    assert figures.worst_code_error([three, one], fit) == pytest.approx(3.0)


def slope_points(slopes):
    points = []
    for temp, slope in slopes.items():
        for current, code in ((100e-9, 100.0), (100e-6, 100.0 + 3 * slope)):
            points.append(({"iin": current, "temp": temp}, conversion.Conversion(int(code), code, 0.4, 0.5)))
    return points


def test_slope_drift_known_answer_both_orders():
    print("slope drift of 230, 231.15 and 229.54 codes a decade")
    slopes = {0.0: 229.54, 27.0: 230.0, 70.0: 231.15}
    assert figures.slope_drift(slope_points(slopes)) == pytest.approx(100 * (231.15 - 229.54) / 230.0, rel=1e-6)
    assert figures.slope_drift(list(reversed(slope_points(slopes)))) == pytest.approx(0.7, abs=1e-6)


def test_slope_drift_needs_27c():
    with pytest.raises(ValueError, match="27 C"):
        figures.slope_drift(slope_points({0.0: 230.0, 70.0: 231.0}))


def test_garbled_raw_line_fails(tmp_path):
    folder = run_folder(tmp_path, [300.3, 300.3], raw=["raw data=run_0 iin=abc conversion=1 previous=0"])
    with pytest.raises(ValueError, match="garbled"):
        conversion.point_conversions(folder, (folder / "run.log").read_text())


def test_no_raw_line_fails(tmp_path):
    folder = run_folder(tmp_path, [300.3], raw=["nothing here"])
    with pytest.raises(ValueError, match="no raw line"):
        conversion.point_conversions(folder, (folder / "run.log").read_text())


def test_missing_data_file_fails(tmp_path):
    folder = run_folder(tmp_path, [300.3], raw=["raw data=absent iin=1e-6 conversion=1 previous=0"])
    with pytest.raises(FileNotFoundError):
        conversion.point_conversions(folder, (folder / "run.log").read_text())


def test_truncated_data_file_fails(tmp_path):
    folder = run_folder(tmp_path, [300.3])
    text = (folder / "run_0").read_text().split("\n")
    (folder / "run_0").write_text("\n".join(text[:50] + [text[50].rsplit(" ", 1)[0]] + text[51:]))
    with pytest.raises(ValueError, match="values for"):
        conversion.read_waveforms(folder / "run_0")


def test_conversion_not_in_run_fails(tmp_path):
    folder = run_folder(tmp_path, [300.3], raw=["raw data=run_0 iin=1e-6 conversion=3 previous=2"])
    with pytest.raises(ValueError, match="not conversion 3"):
        conversion.point_conversions(folder, (folder / "run.log").read_text())


def test_no_done_fails(tmp_path):
    folder = run_folder(tmp_path, [300.3])
    waves = conversion.read_waveforms(folder / "run_0")
    waves.columns["v(done)"] = [0.0] * len(waves.time)
    with pytest.raises(ValueError, match="DONE never rose"):
        conversion.conversions(waves)


def test_log_of_zero_current_fails():
    with pytest.raises(ValueError):
        Fit(330.0, 230.0).code(0.0)


def recovery_points(codes):
    return [({"iin": 1e-8}, conversion.Conversion(int(code), code, 0.4, 0.5)) for code in codes]


def test_first_settled_conversion():
    print("recovery settles at the third conversion")
    assert figures.first_settled(recovery_points([5.0, 11.2, 13.1, 13.3, 13.2])) == 2
    assert figures.first_settled(recovery_points([13.2, 11.0, 13.1, 13.3, 13.2])) == 2
    with pytest.raises(ValueError, match="three"):
        figures.first_settled(recovery_points([13.0, 13.1]))


def judged_after(tmp_path, previous, judged, line=None):
    folder = run_folder(tmp_path, [previous, judged], raw=[line or "raw data=run_0 iin=1e-6 conversion=1 previous=0"])
    return conversion.point_conversions(folder, (folder / "run.log").read_text())


def test_predecessor_within_one_lsb_passes_both_sides(tmp_path):
    print("a predecessor 0.9 LSB below or above the judged conversion passes")
    for previous in (299.4, 301.2):
        [(point, result)] = judged_after(tmp_path, previous, 300.3)
        assert result.fractional == pytest.approx(299.8, abs=0.01)
        assert point["previous_fractional"] == pytest.approx(previous - 0.5, abs=0.01)


def test_predecessor_beyond_one_lsb_fails_both_sides(tmp_path):
    print("a predecessor 1.2 LSB below or above the judged conversion must fail")
    for previous in (299.1, 301.5):
        with pytest.raises(ValueError, match="1 LSB apart"):
            judged_after(tmp_path, previous, 300.3)


def test_dead_predecessor_fails(tmp_path):
    print("a predecessor with code 0, as a dead conversion after reset reads, must fail before code 1")
    with pytest.raises(ValueError, match="dead"):
        judged_after(tmp_path, 0.3, 1.2)


def test_both_below_the_range_are_judged_by_distance(tmp_path):
    print("code 0 after code 0 within 1 LSB is an input just below the range, and passes")
    point, result = judged_after(tmp_path, -2.6, -2.7)[0]
    assert result.code == 0 and result.fractional == pytest.approx(-3.2, abs=0.01)
    with pytest.raises(ValueError, match="1 LSB apart"):
        judged_after(tmp_path, -1.2, -2.7)


def test_raw_line_without_predecessor_fails(tmp_path):
    print("a raw line that names no predecessor must fail")
    with pytest.raises(ValueError, match="garbled"):
        judged_after(tmp_path, 300.3, 300.3, "raw data=run_0 iin=1e-6 conversion=1")


def test_predecessor_other_than_the_one_before_fails(tmp_path):
    print("a raw line must name the conversion just before the judged one")
    folder = run_folder(tmp_path, [300.3, 300.3, 300.3], raw=["raw data=run_0 iin=1e-6 conversion=2 previous=0"])
    with pytest.raises(ValueError, match="not after 0"):
        conversion.point_conversions(folder, (folder / "run.log").read_text())


def test_first_conversion_cannot_be_judged(tmp_path):
    print("the first conversion of a run has no predecessor")
    with pytest.raises(ValueError, match="not conversion -1"):
        judged_after(tmp_path, 300.3, 300.3, "raw data=run_0 iin=1e-6 conversion=0 previous=-1")


def test_fit_point_after_a_far_predecessor_fails(tmp_path):
    print("a fit point whose predecessor converted another current must fail")
    folder = run_folder(tmp_path, [100.4, 100.2, 100.4, 790.7], raw=FIT_LINES)
    with pytest.raises(ValueError, match="1 LSB apart"):
        measured_points(folder, (folder / "run.log").read_text())


def test_recovery_names_no_predecessor(tmp_path):
    print("the recovery sequence is read from its first conversion without predecessors")
    folder = run_folder(tmp_path, [5.0, 11.2, 13.1], raw=[f"raw data=run_0 iin=1e-08 conversion={index}"
                                                          for index in range(3)])
    judged = conversion.point_conversions(folder, (folder / "run.log").read_text(), predecessors=False)
    assert [result.code for _, result in judged] == [5, 11, 13]


def test_mismatch_figure_at_the_range_ends(tmp_path):
    print("the mismatch bench at 10 nA and 200 uA gives the worst-sign error against the committed fit")
    fit = read()
    for name, current in (("conversion_10n", 1e-8), ("conversion_200u", 2e-4)):
        exact = fit.code(current) + 0.5 + 1.5
        folder = run_folder(tmp_path / name, [exact - 0.2, exact],
                            raw=[f"raw data=run_0 iin={current:g} conversion=1 previous=0"])
        _, error = mismatch.conversion_error(folder, (folder / "run.log").read_text(), current, fit)
        assert error == pytest.approx(worst_pct(2.0, fit.slope), abs=1e-4)
    with pytest.raises(ValueError):
        mismatch.conversion_error(folder, (folder / "run.log").read_text(), 1e-6, fit)


def supply_folder(tmp_path, inputs, raw):
    (tmp_path / "supply_step").write_text(ideal_run(inputs))
    (tmp_path / "run.log").write_text("ngspice output\n" + "\n".join(raw) + "\n")
    return tmp_path


SUPPLY_RAW = ["raw data=supply_step iin=1e-08 conversion=1 previous=0",
              "raw data=supply_step iin=1e-08 conversion=2 previous=1",
              "raw data=supply_step iin=0.0002 conversion=4 previous=3",
              "raw data=supply_step iin=0.0002 conversion=5 previous=4"]


def test_supply_shift_known_answer(tmp_path):
    print("a supply step that moves 10 nA by +0.3 LSB and 200 uA by -0.1 LSB")
    folder = supply_folder(tmp_path, [15.2, 15.2, 15.5, 1000.7, 1000.7, 1000.6], SUPPLY_RAW)
    assert figures.supply_shift(folder, (folder / "run.log").read_text()) == pytest.approx(0.3, abs=0.01)


def test_supply_shift_worst_in_both_orders(tmp_path):
    print("the larger shift is found whichever current comes first, with either sign")
    folder = supply_folder(tmp_path, [15.2, 15.2, 15.0, 1000.7, 1000.7, 1001.3], SUPPLY_RAW)
    assert figures.supply_shift(folder, (folder / "run.log").read_text()) == pytest.approx(0.6, abs=0.01)
    folder = supply_folder(tmp_path, [1000.7, 1000.7, 1001.3, 15.2, 15.2, 14.4],
                           [line.replace("1e-08", "x").replace("0.0002", "1e-08").replace("x", "0.0002")
                            for line in SUPPLY_RAW])
    assert figures.supply_shift(folder, (folder / "run.log").read_text()) == pytest.approx(0.8, abs=0.01)


def test_supply_shift_needs_both_conversions(tmp_path):
    folder = supply_folder(tmp_path, [15.2, 15.2, 15.5], SUPPLY_RAW[:1])
    with pytest.raises(ValueError, match="two conversions"):
        figures.supply_shift(folder, (folder / "run.log").read_text())


def test_supply_shift_refuses_unsettled_reference(tmp_path):
    print("a reference two LSB from its predecessor is still settling")
    folder = supply_folder(tmp_path, [13.2, 15.2, 15.5, 1000.7, 1000.7, 1000.6], SUPPLY_RAW)
    with pytest.raises(ValueError, match="more than"):
        figures.supply_shift(folder, (folder / "run.log").read_text())


def test_supply_shift_garbled_line_fails(tmp_path):
    folder = supply_folder(tmp_path, [15.2, 15.2, 15.5], ["raw data=supply_step iin=1e-08 conversion=two previous=1"])
    with pytest.raises(ValueError, match="garbled"):
        figures.supply_shift(folder, (folder / "run.log").read_text())
