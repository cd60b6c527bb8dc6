"""Array presets of the macro benches"""

from pharam import pattern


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
