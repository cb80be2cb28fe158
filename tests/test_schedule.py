"""Macro testbench schedule."""

from measure import schedule


def test_read_order_covers_every_word():
    order = schedule.read_order()
    print("read order", order)
    assert sorted(set(order)) == list(range(schedule.WORDS))
    assert order[:5] == [1, 0, 1, 3, 2]


def test_every_read_toggles_every_output():
    reads = [cycle for cycle in schedule.cycles() if cycle.phase.startswith("read")]
    full = (1 << schedule.BITS) - 1
    for before, after in zip(reads, reads[1:]):
        if after.phase in ("read walking", "read after reset") and after.data not in (0, full):
            continue
        if after.phase == "read walking" or (after.phase == "read after reset" and before.phase == "read walking"):
            assert bin(before.data ^ after.data).count("1") >= schedule.BITS - 2, (before, after)
            continue
        assert before.data ^ after.data == full, (before, after)


def test_walking_one_reaches_every_bit_both_ways():
    reads = [cycle for cycle in schedule.cycles() if cycle.phase == "read walking"]
    full = (1 << schedule.BITS) - 1
    ones = sorted(cycle.data for cycle in reads if bin(cycle.data).count("1") == 1)
    zeros = sorted(full ^ cycle.data for cycle in reads if bin(cycle.data).count("1") == schedule.BITS - 1)
    print("walking reads", [hex(cycle.data) for cycle in reads])
    assert ones == [1 << bit for bit in range(schedule.BITS)]
    assert zeros == ones
    for one, complement in zip(reads[1::2], reads[0::2]):
        assert one.data ^ complement.data == full


def test_warm_reset_holds_a_write_that_must_not_land():
    plan = schedule.cycles()
    window = [cycle for cycle in plan if cycle.phase in ("warm reset", "recalibration")]
    assert len(window) == schedule.RESET_CYCLES + schedule.CALIBRATION_CYCLES
    held = window[:schedule.RESET_CYCLES + schedule.HELD_AFTER_RELEASE]
    assert all(cycle.write and cycle.address == schedule.WARM_TARGET for cycle in held)

    # the write is dropped before calibration can end, so none lands after READY
    assert not any(cycle.write for cycle in window[len(held):])
    assert schedule.HELD_AFTER_RELEASE < 8
    after = [cycle for cycle in plan if cycle.phase == "read after reset"]
    assert [cycle.address for cycle in after] == [schedule.WARM_TARGET ^ 1, schedule.WARM_TARGET]
    assert after[1].data == held[0].data ^ ((1 << schedule.BITS) - 1)
    assert after[0].data == after[1].data ^ ((1 << schedule.BITS) - 1)


def test_checkerboard_alternates_by_row_and_column():
    assert schedule.checkerboard(0) == 0
    assert schedule.checkerboard(1) == 0xFF
    assert schedule.checkerboard(2) == 0xFF
    assert schedule.checkerboard(3) == 0
    assert schedule.checkerboard(3, inverse=True) == 0xFF


def test_writes_cover_both_patterns():
    writes = [cycle for cycle in schedule.cycles() if cycle.write and cycle.phase.startswith("write")]
    # both patterns, the walking one, and word 31 given the opposite of word 0
    assert len(writes) == 2 * schedule.WORDS + 2 * schedule.BITS + 1
    assert {cycle.address for cycle in writes} == set(range(schedule.WORDS))


def test_supply_reads_toggle_every_address_bit_with_opposite_data():
    plan = schedule.cycles()
    for phase, words in (("read alternating", {0, 1}), ("read alternating far", {0, schedule.WORDS - 1})):
        reads = [cycle for cycle in plan if cycle.phase == phase]
        print(f"{phase}: {len(reads)} reads of words {sorted({cycle.address for cycle in reads})}")
        assert len(reads) == schedule.ALTERNATING_READS
        assert {cycle.address for cycle in reads} == words
        assert reads[0].data ^ reads[1].data == (1 << schedule.BITS) - 1
        assert all(a.address != b.address for a, b in zip(reads, reads[1:]))
