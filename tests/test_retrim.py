import pytest

from wralin import retrim


def valley(bottom, slope=1.5, floor=-74.0):
    """IMD3 that rises by a slope a code on either side of a bottom code."""
    return lambda code: floor + slope * abs(code - bottom)


def runner(curve, log):
    def evaluate(codes):
        log.append(list(codes))
        return {code: curve(code) for code in codes}
    return evaluate


def test_first_round_centres_on_the_pick():
    assert retrim.first_round(17, 4) == [15, 16, 17, 18]
    assert retrim.first_round(17, 3) == [16, 17, 18]
    assert retrim.first_round(31, 4) == [28, 29, 30, 31]
    assert retrim.first_round(0, 3) == [0, 1, 2]


def test_search_walks_down_to_the_bracketed_bottom():
    log = []
    results = retrim.search(runner(valley(13), log), 17, 4, 3)
    assert log == [[15, 16, 17, 18], [11, 12, 13, 14]]
    assert retrim.best(results) == 13
    assert results[17] - results[13] == pytest.approx(6.0)


def test_search_walks_up_as_well():
    log = []
    results = retrim.search(runner(valley(21), log), 17, 4, 3)
    assert log == [[15, 16, 17, 18], [19, 20, 21, 22]]
    assert retrim.best(results) == 21


def test_bottom_inside_the_first_round_needs_one_round():
    log = []
    results = retrim.search(runner(valley(16), log), 17, 4, 3)
    assert log == [[15, 16, 17, 18]]
    assert retrim.best(results) == 16


def test_range_end_closes_its_side():
    log = []
    results = retrim.search(runner(valley(-5), log), 3, 3, 3)
    assert log == [[2, 3, 4], [0, 1]]
    assert retrim.best(results) == 0


def test_a_bottom_out_of_reach_fails():
    with pytest.raises(ValueError, match="not bracketed"):
        retrim.search(runner(valley(2), []), 17, 4, 3)


def test_lone_best_opens_both_sides():
    log = []
    results = retrim.search(runner(valley(10), log), 12, 1, 6)
    assert log == [[12], [11], [10], [9]]
    assert retrim.best(results) == 10


def test_missing_code_fails():
    def short(codes):
        return {code: -70.0 for code in codes[1:]}
    with pytest.raises(ValueError, match="asked for codes"):
        retrim.search(short, 17, 4, 3)


def test_no_rounds_fail():
    with pytest.raises(ValueError):
        retrim.search(runner(valley(13), []), 17, 0, 3)
    with pytest.raises(ValueError):
        retrim.best({})


def test_ties_take_the_lower_code_in_either_order():
    assert retrim.best({14: -74.0, 13: -74.0, 15: -70.0}) == 13
    assert retrim.best({13: -74.0, 14: -74.0, 12: -70.0}) == 13


def test_near_codes():
    results = {12: -73.71, 13: -74.49, 14: -74.42, 15: -72.23}
    assert retrim.near(results, 0.1) == [13, 14]
    assert retrim.near(results, 0.01) == [13]
