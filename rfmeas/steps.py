"""Choice of the largest control step in the 32-entry state table."""

STATES = 16
ENTRIES = 2 * STATES
CODE_LIMIT = 32
N260_FIRST = STATES


def _check_table(table):
    entries = [tuple(entry) for entry in table]
    if len(entries) != ENTRIES:
        raise ValueError(f"expected {ENTRIES} entries, got {len(entries)}")
    for index, entry in enumerate(entries):
        if len(entry) != 2:
            raise ValueError(f"entry {index} has {len(entry)} codes, expected 2")
        for code in entry:
            if isinstance(code, bool) or int(code) != code or not 0 <= code < CODE_LIMIT:
                raise ValueError(f"entry {index} has code {code!r}, expected an integer 0 to 31")
    return [(int(a), int(b)) for a, b in entries]


def step_size(entries, start, end):
    return abs(entries[end][0] - entries[start][0]) + abs(entries[end][1] - entries[start][1])


def largest_step(table):
    """Largest control step of the table, in both directions, as two (from_index, to_index)
    pairs, where index = band * 16 + state and band 1 is n260.

    The first step is the one with the largest |da| + |db| among steps that end on an n260
    entry, and the second is its reverse when that starts on n260, otherwise the largest
    step from the first step's n260 end to another n260 entry. Ties go to the lowest
    from_index, then the lowest to_index.
    """
    entries = _check_table(table)

    # largest step ending on n260
    first = None
    largest = -1
    for start in range(ENTRIES):
        for end in range(N260_FIRST, ENTRIES):
            if start != end and step_size(entries, start, end) > largest:
                first = (start, end)
                largest = step_size(entries, start, end)
    if largest == 0:
        raise ValueError("every entry holds the same codes, so there is no step to take")

    # way back, staying on n260
    start, end = first
    if start >= N260_FIRST:
        return first, (end, start)
    back = None
    largest = -1
    for target in range(N260_FIRST, ENTRIES):
        if target != end and step_size(entries, end, target) > largest:
            back = (end, target)
            largest = step_size(entries, end, target)
    if largest == 0:
        raise ValueError("every n260 entry holds the same codes, so there is no step back")
    return first, back
