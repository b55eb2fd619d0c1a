"""Tests of the readers behind the transfer and supply records."""

import pytest

from tools import fit as fitting, supply_curve, transfer


def test_supply_current_read(tmp_path):
    print("reading one supply figure")
    log = tmp_path / "run.log"
    log.write_text("idd_ua = 35.27\n")
    assert supply_curve.supply_current(log) == pytest.approx(35.27)


def test_supply_current_missing_or_doubled_fails(tmp_path):
    print("refusing a log with no supply figure, two, or a negative one")
    log = tmp_path / "run.log"
    for text in ("idd_mean = -3.5e-05\n", "idd_ua = 35\nidd_ua = 36\n", "idd_ua = -35\n"):
        log.write_text(text)
        with pytest.raises(ValueError):
            supply_curve.supply_current(log)


def test_expanded_current_error():
    print("expanding codes at and one decade above the fit")
    fit = fitting.Fit(510.7, 231.0)
    assert transfer.error_pct(1.4e-6, 511, fit) == pytest.approx(100 * (10 ** (0.3 / 231.0) - 1))
    assert transfer.error_pct(2.8e-6, 511, fit) == pytest.approx(-49.85, abs=0.1)
    assert transfer.error_pct(0.7e-6, 511, fit) == pytest.approx(100.6, abs=0.1)


def test_transfer_sweep_spans_86_db():
    print("checking the sweep's span and count")
    currents = transfer.currents()
    assert len(currents) >= 2000
    assert currents[0] == pytest.approx(10e-9)
    assert currents[-1] == pytest.approx(200e-6)


def write_post(folder, bench, text):
    path = folder / "spec" / bench / "tt" / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_transistor_points(tmp_path):
    print("reading the accuracy benches' judged points")
    write_post(tmp_path, "accuracy", "point_0_iin_a = 1e-07\npoint_0_code = 245\npoint_0_fractional_code = 245.19\n"
                                     "point_1_iin_a = 1e-06\npoint_1_code = 477\npoint_1_fractional_code = 477.29\n")
    write_post(tmp_path, "accuracy_low", "point_0_iin_a = 1e-08\npoint_0_code = 17\npoint_0_fractional_code = 17.4\n")
    points = transfer.transistor_points(tmp_path)
    assert points == [(1e-08, 17, 17.4), (1e-07, 245, 245.19), (1e-06, 477, 477.29)]


def test_incomplete_or_missing_transistor_points_fail(tmp_path):
    print("refusing an incomplete point and a missing bench")
    write_post(tmp_path, "accuracy", "point_0_iin_a = 1e-07\npoint_0_code = 245\n")
    with pytest.raises(ValueError):
        transfer.transistor_points(tmp_path)
    write_post(tmp_path, "accuracy_low", "point_0_iin_a = 1e-08\npoint_0_code = 17\npoint_0_fractional_code = 17.4\n")
    with pytest.raises(ValueError):
        transfer.transistor_points(tmp_path)
    (tmp_path / "spec" / "accuracy" / "tt" / "post.log").unlink()
    with pytest.raises(ValueError):
        transfer.transistor_points(tmp_path)
