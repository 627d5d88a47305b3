import pytest

from ascstack import DesignError
from ascstack.values import length_nm


@pytest.mark.parametrize("text, expected", [("40u", 40000), ("0.6u", 600), ("600n", 600),
                                            ("0.6um", 600), ("5nm", 5), ("1e1u", 10000)])
def test_lengths(text, expected):
    assert length_nm(text) == expected


@pytest.mark.parametrize("text, words", [("40x", "unknown unit"), ("40", "no unit"),
                                         ("4.002u", "grid"), ("3n", "grid"),
                                         ("0u", "positive"), ("-4u", "not a number"),
                                         ("", "not a number"), ("u", "not a number")])
def test_bad_lengths(text, words):
    with pytest.raises(DesignError, match=words):
        length_nm(text)
