import pytest

from cerise.spice import pool


# SCALE SUFFIXES

@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("2U", 2e-6), ("2uF", 2e-6), ("1.5meg", 1.5e6), ("1.5MEG", 1.5e6), ("1.5m", 1.5e-3),
    ("3mil", 3 * 25.4e-6), ("-2u", -2e-6), ("+1.5meg", 1.5e6), ("2e-3u", 2e-9), ("5n", 5e-9), ("7", 7.0),
    ("2t", 2e12), ("2g", 2e9), ("2k", 2e3), ("2p", 2e-12), ("2f", 2e-15), ("2a", 2e-18)])
def test_a_number_takes_its_scale(text, value):
    assert pool._number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["u", "meg", "2u5", "1.5 meg", "", "-", "2..u", "x2u"])
def test_a_garbled_number_fails(text):
    with pytest.raises(ValueError, match="is not a number"):
        pool._number(text)


@pytest.mark.parametrize("text, value", [
    ("{2u}", 2e-6), ("{2u*3}", 6e-6), ("'1.5meg/3'", 0.5e6), ("{3mil + 1u}", 3 * 25.4e-6 + 1e-6),
    ("{w * 2}", 4e-6), ("{f}", 1.5e6), ("{l}", 3 * 25.4e-6), ("2u", 2e-6)])
def test_an_expression_takes_the_scales_of_its_numbers_and_params(text, value):
    params = {"w": "2u", "f": "1.5meg", "l": "{3mil}"}
    assert pool._evaluate(text, params) == pytest.approx(value, rel=1e-12, abs=0)
