import math

import pytest

from meissa.trim import TrimError, TrimRegister, code_for, parse_reading

UA = 1.0e-6


# known answers

def test_reading_on_target_keeps_nominal_code():
    assert code_for(1.00 * UA) == 8


def test_reading_low_by_gain_of_two_codes_gives_code_10():
    assert code_for(22 / 24 * UA) == 10


@pytest.mark.parametrize("reading, code", [
    (1.10 * UA, 6),         # 22 / 1.1 - 14 = 6
    (1.04 * UA, 7),         # 7.15
    (0.96 * UA, 9),         # 8.92
    (0.90 * UA, 10),        # 10.44
    (0.88 * UA, 11),        # 11.0
])
def test_both_sides_of_target(reading, code):
    assert code_for(reading) == code


def test_nearest_code_is_taken():
    assert code_for(22 / 24.4 * UA) == 10
    assert code_for(22 / 24.6 * UA) == 11
    assert code_for(22 / 23.6 * UA) == 10
    assert code_for(22 / 23.4 * UA) == 9


def test_range_ends():
    assert code_for(22 / 14 * UA) == 0
    assert code_for(22 / 29 * UA) == 15


def test_code_below_range_fails_and_says_by_how_much():
    with pytest.raises(TrimError, match="1 below"):
        code_for(22 / 13 * UA)


def test_code_above_range_fails_and_says_by_how_much():
    with pytest.raises(TrimError, match="1 above"):
        code_for(22 / 30 * UA)
    with pytest.raises(TrimError, match="5 above"):
        code_for(22 / 34 * UA)


def test_read_code_and_target_enter_the_right_way():
    # 24/22 uA read at code 10 is 1.00 uA at code 8
    assert code_for(24 / 22 * UA, read_code=10) == 8
    assert code_for(1.0 * UA, target_amps=1.1 * UA) == 10
    assert code_for(1.1 * UA, target_amps=1.0 * UA) == 6


@pytest.mark.parametrize("reading", [0.0, -1.0 * UA, math.nan, math.inf, "1 uA", None, True])
def test_code_for_refuses_bad_readings(reading):
    with pytest.raises(TrimError):
        code_for(reading)


@pytest.mark.parametrize("read_code", [-1, 16, 8.5, None])
def test_code_for_refuses_bad_read_code(read_code):
    with pytest.raises(TrimError):
        code_for(1.0 * UA, read_code=read_code)


# tester readings

@pytest.mark.parametrize("text, amps", [
    ("1.02e-06", 1.02e-6),
    ("1.02e-6 A", 1.02e-6),
    ("1.02 uA", 1.02e-6),
    ("1.02uA", 1.02e-6),
    ("1.02 \u00b5A", 1.02e-6),
    ("ITEST = 1.02 uA", 1.02e-6),
    ("itest: 1.02 uA", 1.02e-6),
    ("980 nA", 0.98e-6),
    ("0.00102 mA", 1.02e-6),
    ("1020000 pA", 1.02e-6),
    ("  1.02 uA\n", 1.02e-6),
])
def test_reading_units(text, amps):
    assert parse_reading(text) == pytest.approx(amps, rel=1e-12)


@pytest.mark.parametrize("text", [
    "", "   ", "abc", "nan", "NaN uA", "inf", "1e999", "-1.02 uA", "0 nA", "0",
    "1.02 u", "1.02 uV", "1.02 MA", "1.02 kA", "1,02 uA", "1.02 uA 3",
    "IB1 = 1.02 uA", "ITEST =", "uA",
])
def test_garbled_readings_fail(text):
    with pytest.raises(TrimError):
        parse_reading(text)


@pytest.mark.parametrize("value", [None, 1.02e-6, b"1.02 uA"])
def test_reading_must_be_text(value):
    with pytest.raises(TrimError):
        parse_reading(value)


def test_trim_error_is_a_value_error():
    assert issubclass(TrimError, ValueError)


# register

def test_register_resets_to_8():
    register = TrimRegister()
    assert register.code == 8
    register.code = 3
    register.reset()
    assert register.code == 8


def test_register_trims_from_text_and_from_amps():
    register = TrimRegister()
    assert register.trim("ITEST = 0.9167 uA") == 10
    assert register.code == 10
    register.reset()
    assert register.trim(1.10 * UA) == 6
    assert register.code == 6


def test_garbled_reading_leaves_code_unchanged():
    register = TrimRegister()
    register.trim(22 / 24 * UA)
    for reading in ["1.02 u", "", "nan", None, -1.0 * UA]:
        with pytest.raises(TrimError):
            register.trim(reading)
        assert register.code == 10


def test_out_of_range_reading_leaves_code_unchanged():
    register = TrimRegister()
    with pytest.raises(TrimError):
        register.trim("1.70 uA")
    assert register.code == 8


def test_second_trim_reads_at_the_stored_code():
    register = TrimRegister()
    register.trim(22 / 24 * UA)
    assert register.trim(1.00 * UA) == 10
    assert register.trim(24 / 25 * UA) == 11
