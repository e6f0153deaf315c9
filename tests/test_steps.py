import pytest

from rfmeas import largest_step


def mid_table():
    # varied codes between 12 and 19
    return [(12 + (5 * index) % 8, 12 + (3 * index) % 8) for index in range(32)]


def reverse_states(table):
    return table[15::-1] + table[31:15:-1]


def step_codes(table, steps):
    return {(table[start], table[end]) for start, end in steps}


def test_largest_step_inside_n260():
    table = mid_table()
    table[16 + 4] = (2, 3)
    table[16 + 13] = (29, 30)

    assert largest_step(table) == ((20, 29), (29, 20))

    # same pair of codes in the other state order
    flipped = reverse_states(table)
    assert largest_step(flipped) == ((18, 27), (27, 18))
    assert step_codes(flipped, largest_step(flipped)) == step_codes(table, largest_step(table))


def test_largest_step_across_bands():
    # n261 state 6 to n260 state 9 changes 60 codes, and the way back stays on n260
    # by going to state 3, 50 codes away
    table = mid_table()
    table[6] = (0, 1)
    table[16 + 9] = (30, 31)
    table[16 + 3] = (5, 6)

    assert largest_step(table) == ((6, 25), (25, 19))

    flipped = reverse_states(table)
    assert largest_step(flipped) == ((9, 22), (22, 28))
    assert step_codes(flipped, largest_step(flipped)) == step_codes(table, largest_step(table))


def test_largest_step_tie_takes_lowest_indices():
    table = [(15, 15)] * 32
    table[20], table[27] = (10, 10), (20, 20)
    table[22], table[25] = (10, 20), (20, 10)
    assert largest_step(table) == ((20, 27), (27, 20))

    table[20], table[27], table[22], table[25] = table[22], table[25], table[20], table[27]
    assert largest_step(table) == ((20, 27), (27, 20))


def test_largest_step_refuses_bad_tables():
    with pytest.raises(ValueError, match="32 entries"):
        largest_step(mid_table()[:31])
    with pytest.raises(ValueError, match="0 to 31"):
        largest_step(mid_table()[:31] + [(32, 0)])
    with pytest.raises(ValueError, match="same codes"):
        largest_step([(7, 7)] * 32)
