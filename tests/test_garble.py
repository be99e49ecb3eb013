import random

import pytest

from benches.garble import OPERATIONS, copies, garble, outcome, run_copy
from conftest import CASES

LINES = ["*SPEF", "a 1", "b 2", "c 3"]


class Fixed:
    """Stands in for random.Random with the draws given in turn."""

    def __init__(self, ranges, choices=()):
        self.ranges, self.choices = iter(ranges), iter(choices)

    def randrange(self, *args):
        return next(self.ranges)

    def choice(self, items):
        return items[next(self.choices)]


def test_each_garbling_step():
    assert garble(LINES, "delete", Fixed([2])) == (["*SPEF", "a 1", "c 3"], 3, "b 2")
    assert garble(LINES, "repeat", Fixed([2])) == (["*SPEF", "a 1", "b 2", "b 2", "c 3"], 3, "b 2")
    assert garble(LINES, "swap", Fixed([1], [2]))[0] == ["*SPEF", "c 3", "b 2", "a 1"]
    assert garble(LINES, "insert", Fixed([1, 3]))[0] == ["*SPEF", "c 3", "a 1", "b 2", "c 3"]
    assert garble(LINES, "token", Fixed([0, 1], [2, 0])) == (["*SPEF", "a 1", "b *SPEF", "c 3"], 3,
                                                             "b 2 -> b *SPEF")
    assert garble(LINES, "cut", Fixed([0, 2])) == (["*SPEF", "a 1"], 3, "a 1")


def test_garbling_refuses_what_it_cannot_do():
    with pytest.raises(ValueError, match="not one of"):
        garble(LINES, "shuffle", random.Random(1))
    with pytest.raises(ValueError, match="too few"):
        garble(["*SPEF"], "delete", random.Random(1))


def test_copies_follow_the_seed(tmp_path):
    source = tmp_path / "a.spef"
    source.write_text("\n".join(LINES) + "\n")
    first, second = copies([source], 12, 5), copies([source], 12, 5)
    assert first == second
    assert copies([source], 12, 6) != first
    assert {operation for _, operation, _, _, _ in copies([source], 60, 5)} == set(OPERATIONS)


@pytest.mark.parametrize("status, out, err, found", [
    (0, "x\n1 nets, 0 refused\n", "", "accepted"),
    (1, "", "pare: a.spef:12: *CAP element 3 is given twice\n", "error"),
    (1, "", "pare: net n1 has no driver\n", "message"),
    (1, "n1: refused: net n1: loop\n1 nets, 1 refused\n", "", "refused"),
    (2, "", "", "message"),
])
def test_outcome(status, out, err, found):
    assert outcome(status, out, err) == found


def test_run_copy_sorts_the_outcomes(tmp_path):
    text = (CASES / "ladder3.spef").read_text()
    assert run_copy(text, tmp_path)[0] == "accepted"
    assert run_copy(text.replace("*C_UNIT 1 PF", "*C_UNIT 1 PF\n*C_UNIT 1 PF"), tmp_path)[0] == "error"
    assert run_copy(text.replace("*RES", "*RES\n9 drv:Y 0 1.0"), tmp_path)[0] == "refused"
