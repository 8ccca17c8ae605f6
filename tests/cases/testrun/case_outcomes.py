"""Input of tests/test_unmet.py: one test of each outcome the CI run's plugin must tell apart."""
import pytest


def test_passes():
    pass


@pytest.mark.parametrize("x", [1, 2])
def test_passes_twice(x):
    assert x


def test_fails():
    assert False


def test_skips():
    pytest.skip("a skip")


@pytest.mark.xfail(reason="an expected failure")
def test_xfails():
    assert False
