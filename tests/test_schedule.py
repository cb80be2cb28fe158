"""Macro testbench schedule."""

from measure import schedule


def test_read_order_covers_every_word():
    order = schedule.read_order()
    print("read order", order)
    assert sorted(set(order)) == list(range(schedule.WORDS))
    assert order[:5] == [1, 0, 1, 3, 2]


def test_every_read_toggles_every_output():
    reads = [cycle for cycle in schedule.cycles() if cycle.phase.startswith("read")]
    for before, after in zip(reads, reads[1:]):
        assert before.data ^ after.data == (1 << schedule.BITS) - 1, (before, after)


def test_checkerboard_alternates_by_row_and_column():
    assert schedule.checkerboard(0) == 0
    assert schedule.checkerboard(1) == 0xFF
    assert schedule.checkerboard(2) == 0xFF
    assert schedule.checkerboard(3) == 0
    assert schedule.checkerboard(3, inverse=True) == 0xFF


def test_writes_cover_both_patterns():
    writes = [cycle for cycle in schedule.cycles() if cycle.write]
    assert len(writes) == 2 * schedule.WORDS
    assert {cycle.address for cycle in writes} == set(range(schedule.WORDS))
