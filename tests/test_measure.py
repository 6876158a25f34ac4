from pathlib import Path

import pytest

from waprex.measure import MeasureError, crossing, integral, read_wrdata, transition

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(in)", "v(out)", "i(vdd)", "i(vin)"]


def ramp():
    times, vin, vout, idd, iin = read_wrdata(CASES / "ramp.txt", NAMES)
    return times, vin, vout, idd, iin


def test_rising_crossings_by_hand():
    # the input rises 0.3 V each 100 ps from 100 ps: 20 % (0.24 V) at 180 ps, 50 % at 300 ps, 80 % at 420 ps
    times, vin, *_ = ramp()
    assert crossing(times, vin, 0.24, True) == pytest.approx(180e-12)
    assert crossing(times, vin, 0.6, True) == pytest.approx(300e-12)
    assert crossing(times, vin, 0.96, True) == pytest.approx(420e-12)
    assert transition(times, vin, 0.24, 0.96, True) == pytest.approx(240e-12)


def test_falling_crossings_by_hand():
    # the output falls 0.3 V each 100 ps from 200 ps: 80 % (0.96 V) at 280 ps, 20 % at 520 ps
    times, _, vout, *_ = ramp()
    assert crossing(times, vout, 0.96, False) == pytest.approx(280e-12)
    assert crossing(times, vout, 0.24, False) == pytest.approx(520e-12)
    assert transition(times, vout, 0.24, 0.96, False) == pytest.approx(240e-12)


def test_wrong_sense_never_crosses():
    times, vin, *_ = ramp()
    with pytest.raises(MeasureError):
        crossing(times, vin, 0.6, False)


def test_integral_by_hand():
    times, _, _, idd, _ = ramp()
    # a triangle of 2e-4 A peak over 100 ps to 500 ps
    assert integral(times, idd) == pytest.approx(-2e-4 * 400e-12 / 2)
    assert integral(times, idd, 1e-10, 3e-10) == pytest.approx(-2e-4 * 200e-12 / 2)


def test_integral_outside_the_waveform_fails():
    times, _, _, idd, _ = ramp()
    with pytest.raises(MeasureError):
        integral(times, idd, 0, 1e-9)


@pytest.mark.parametrize("name", ["garbled_wave.txt", "short_row.txt", "empty_wave.txt", "no_such_file.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, NAMES)


def test_other_columns_fail():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "ramp.txt", ["v(a)", "v(x)", "i(vdd)", "i(vin)"])
