"""Tests of the production trim search."""

import math

import pytest

from tools import fit as fitting, trim

FIT = fitting.Fit(512.0, 230.0)


def test_word_for_slope_known_answer():
    print("a slope 1 % above the target needs K 1 % higher, 12.5 steps down the word")
    assert trim.word_for_slope(64, 232.3, 230.0) == pytest.approx(51.5, abs=1e-9)


def test_word_for_slope_sign():
    print("a slope below the target needs K lower, so the word moves up")
    assert trim.word_for_slope(64, 227.7, 230.0) == pytest.approx(76.5, abs=1e-9)


def test_word_for_slope_from_another_word():
    print("starting from word 80 the same K ratio counts from that word's tap")
    base = 1 / trim.STEP - trim.DEFAULT_WORD
    assert trim.word_for_slope(80, 230.0 * 1.002, 230.0) == pytest.approx((base + 80) * 1.002 - base, abs=1e-9)


def test_word_for_slope_refuses_a_dead_slope():
    print("refusing a slope of zero")
    with pytest.raises(ValueError):
        trim.word_for_slope(64, 0.0, 230.0)


def test_tester_word_clamps_both_ends():
    print("a part 6 % off needs a word outside the range at either end")
    assert trim.tester_word(64, 230.0 * 1.06, 230.0) == (0, True)
    assert trim.tester_word(64, 230.0 / 1.06, 230.0) == (127, True)
    assert trim.tester_word(64, 230.0, 230.0) == (64, False)


def codes_of(word, slope, offset, temp=27.0):
    return {(temp, word, current): FIT.offset + offset + slope * math.log10(current / FIT.reference)
            for current in (fitting.LOW, fitting.HIGH) + trim.JUDGED}


def test_slope_and_offset_known_answer():
    print("reading back a slope of 231 and an offset of +2 LSB")
    codes = codes_of(70, 231.0, 2.0)
    assert trim.slope_of(codes, 70) == pytest.approx(231.0, abs=1e-9)
    exact = fitting.Fit(512.0, 231.0)
    expected = sum(exact.code(current) + 2.0 + 0.5 - FIT.code(current) for current in (fitting.LOW, fitting.HIGH)) / 2
    assert trim.part_offset(codes, 70, FIT, 0.5) == pytest.approx(expected, abs=1e-9)


def test_trimmed_error_is_the_conversion_error():
    print("a code 1 LSB above the fit reads 1.5 LSB of error")
    current = 1e-6
    error = trim.trimmed_error(FIT.code(current) + 1.0, current, FIT)
    assert error == pytest.approx(100 * (10 ** (1.5 / FIT.slope) - 1), rel=1e-9)
    below = trim.trimmed_error(FIT.code(current) - 1.0, current, FIT)
    assert below == pytest.approx(error, rel=1e-9)


def test_agreement_picks_the_worst_in_both_orders():
    print("the largest departure from the mean offset, whichever current carries it")
    fractional = {10e-9: 12.3, 200e-6: 1000.1, 1e-6: 480.0}
    points = {10e-9: 12.0, 200e-6: 1000.0, 1e-6: 480.1}
    shift, worst = trim.agreement(fractional, points)
    assert shift == pytest.approx(0.1, abs=1e-9)
    assert worst == pytest.approx(0.2, abs=1e-9)
    swapped = {10e-9: 12.0, 200e-6: 1000.3, 1e-6: 480.0}
    shift, worst = trim.agreement(swapped, {10e-9: 12.0, 200e-6: 1000.0, 1e-6: 480.0})
    assert worst == pytest.approx(0.2, abs=1e-9)


def test_read_points():
    print("reading a fingerprint and two points")
    log = ("fingerprint code=480.123\n"
           "point temp=27 word=64 iin=1e-07 code=300.5\n"
           "point temp=0 word=77 iin=0.0002 code=1001.25\n"
           "fingerprint code=480.1232\n")
    codes, fingerprint = trim.read_points(log)
    assert fingerprint == pytest.approx(480.123)
    assert codes[27.0, 64, 1e-07] == pytest.approx(300.5)
    assert trim.close_keys(codes)[0.0, 77, 200e-6] == pytest.approx(1001.25)


def test_read_points_refuses_garbled_and_missing_lines():
    print("refusing a garbled point, a run without a fingerprint and a point not asked for")
    with pytest.raises(ValueError):
        trim.read_points("fingerprint code=480\npoint temp=27 word=64 iin=1e-07 code=nope\nfingerprint code=480\n")
    with pytest.raises(ValueError):
        trim.read_points("fingerprint code=480\npoint temp=27 word=64 iin=1e-07 code=300\nfingerprint code=480.2\n")
    with pytest.raises(ValueError):
        trim.read_points("point temp=27 word=64 iin=1e-07 code=300\n")
    with pytest.raises(ValueError):
        trim.read_points("fingerprint code=480\npoint temp=27 word=64\n")
    with pytest.raises(ValueError):
        trim.close_keys({(27.0, 64, 3e-6): 500.0})


def test_point_blocks_set_every_bit():
    print("word 77 at 1.8 V sets bits 6, 3, 2 and 0 after the reset and the temperature")
    text = trim.point_blocks([(0.0, 77, [1e-6, 2e-4])], 1.8)
    lines = text.split("\n")
    assert lines[0] == "reset" and lines[1] == "option temp = 0"
    levels = {int(line.split()[1][-1]): float(line.split()[-1]) for line in lines if line.startswith("alter vtrim_k")}
    assert levels == {6: 1.8, 5: 0.0, 4: 0.0, 3: 1.8, 2: 1.8, 1: 0.0, 0: 1.8}
    assert lines.count("op") == 2
    assert 'echo "point temp=0 word=77 iin=0.0002 code=$&code"' in text


def test_trimmed_blocks_take_the_tester_points_at_27_c_only():
    print("the tester's 100 nA and 100 uA at 27 C, the judged currents at 27, 0 and 70 C")
    blocks = trim.trimmed_blocks(70)
    assert [(temp, word) for temp, word, _ in blocks] == [(27.0, 70), (0.0, 70), (70.0, 70)]
    assert blocks[0][2] == [fitting.LOW, fitting.HIGH] + list(trim.JUDGED)
    assert blocks[1][2] == blocks[2][2] == list(trim.JUDGED)
