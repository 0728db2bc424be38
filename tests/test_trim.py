import pytest

from pa import trim


def rising(code):
    return 12.0 + 0.2 * code


@pytest.mark.parametrize("target,expected", [(12.0, 0), (12.05, 1), (13.0, 5), (14.9, 15), (20.0, 15)])
def test_search_finds_smallest_code_reaching_target(target, expected):
    code, steps = trim.search(rising, target)
    assert code == expected
    assert len(steps) == 4


def test_search_uses_four_steps_from_the_top():
    code, steps = trim.search(rising, 13.0)
    assert [step[0] for step in steps] == [7, 3, 5, 4]


def test_search_direction_matters():
    falling = lambda code: 15.0 - 0.2 * code
    # every trial of a falling curve reaches the target, so the search runs to 0
    code, _ = trim.search(falling, 13.0)
    assert code == 0
    assert trim.search(rising, 13.0)[0] == 5


def test_missing_power_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: None, 13.0)
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: float("nan"), 13.0)
    with pytest.raises(trim.TrimError):
        trim.search(rising, 13.0, bits=3)
