"""Array presets and read patterns of the macro benches"""

from pharam import pattern, stimulus


def first_writes(cycles):
    written = {}
    for cycle in cycles:
        if cycle.op == "write" and cycle.address not in written:
            written[cycle.address] = cycle.data
    return written


def test_checkerboard_preset_flips_every_cell():
    preset = pattern.checkerboard_preset()
    writes = first_writes(pattern.checkerboard())
    assert len(writes) == pattern.WORDS
    assert all(preset[a] ^ data == pattern.ALL_ONES for a, data in writes.items())


def test_power_preset_flips_every_bit():
    preset = pattern.alternating_preset()
    for cycle in pattern.alternating():
        if cycle.op == "write":
            assert preset[cycle.address] ^ cycle.data == pattern.ALL_ONES


def test_standby_preset_is_checkerboard():
    preset = pattern.standby_preset()
    assert preset[0] == 0x5555 and preset[1] == 0xAAAA
    assert len(preset) == pattern.WORDS


def test_access_reads_ones_twice_in_a_row():
    reads = [(address, data) for _, address, data in pattern.reads(pattern.access())]
    repeats = [pair for pair, following in zip(reads, reads[1:]) if pair == following]
    assert (14, pattern.ALL_ONES) in repeats


def test_access_has_no_hold():
    assert all(cycle.hold == 0 for cycle in pattern.access())


def test_keeper_holds_a_read_of_zero_against_fifteen_ones():
    preset = pattern.access_preset()
    held = [cycle for cycle in pattern.keeper() if cycle.hold > 0]
    assert len(held) == 1
    read = held[0]
    assert read.op == "read" and read.data == 0 and read.hold >= 1e-6
    others = [word for address, word in enumerate(preset) if address != read.address]
    assert preset[read.address] == 0
    assert all(word == pattern.ALL_ONES for word in others)


def test_keeper_clock_stays_high_through_the_hold():
    cycles = pattern.keeper()
    index = next(i for i, cycle in enumerate(cycles) if cycle.hold > 0)
    (rise_periods, rise_seconds), (fall_periods, fall_seconds) = stimulus.edges(cycles)[index]
    assert fall_periods - rise_periods == 0.5
    assert fall_seconds - rise_seconds == cycles[index].hold
