import pytest

from benches.speed import SpeedError, ratio, sta_seconds


@pytest.mark.parametrize("log, seconds", [
    ("read\nREAD_SPEF_REDUCE_S 0.025\n", 0.025),
    ("READ_SPEF_REDUCE_S 1e-9\n", 1e-9),
])
def test_sta_seconds(log, seconds):
    assert sta_seconds(log) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("log, words", [
    ("", "0 READ_SPEF_REDUCE_S lines"),
    ("READ_SPEF_REDUCE_S 0.1\nREAD_SPEF_REDUCE_S 0.2\n", "2 READ_SPEF_REDUCE_S lines"),
    ("READ_SPEF_REDUCE_S fast\n", "not a number"),
    ("READ_SPEF_REDUCE_S 0\n", "not a positive time"),
    ("READ_SPEF_REDUCE_S -1e-9\n", "not a positive time"),
    ("READ_SPEF_REDUCE_S nan\n", "not a positive time"),
])
def test_garbled_sta_log_fails(log, words):
    with pytest.raises(SpeedError, match=words):
        sta_seconds(log)


def test_ratio_in_both_orders():
    assert ratio(0.05, 0.025) == pytest.approx(2.0, rel=1e-15)
    assert ratio(0.025, 0.05) == pytest.approx(0.5, rel=1e-15)
    for pare, sta in ((0.0, 0.025), (0.025, 0.0), (-1.0, 1.0)):
        with pytest.raises(SpeedError, match="not both positive"):
            ratio(pare, sta)
