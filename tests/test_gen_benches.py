import tomllib
from pathlib import Path

from benches import gen_benches

ROWS = gen_benches.ROWS
ONES = 0xFFFF


def contents(ops, preset=None):
    memory = dict(preset or {})
    for kind, row, data in ops:
        if kind == "write":
            memory[row] = data
    return memory


def test_pattern_leaves_the_checkerboard_with_rows_0_and_15_inverted():
    ops = gen_benches.pattern_ops()
    memory = contents(ops)
    for row in range(ROWS):
        board = gen_benches.checkerboard(row)
        assert memory[row] == (board ^ ONES if row in (0, ROWS - 1) else board)
    writes = [(row, data) for kind, row, data in ops if kind == "write"]
    assert sorted(row for row, data in writes if data == gen_benches.checkerboard(row)) == list(range(ROWS))


def test_pattern_reads_every_row_back_after_its_last_write():
    ops = gen_benches.pattern_ops()
    final = contents(ops)
    reads = gen_benches.expected_reads(ops)
    for row in range(ROWS):
        last_write = max(index for index, (kind, at, _) in enumerate(ops) if kind == "write" and at == row)
        back = [index for index in reads if ops[index][1] == row and index > last_write]
        assert back and all(reads[index] == final[row] for index in back)


def test_pattern_drives_both_enable_hazards():
    ops = gen_benches.pattern_ops()
    reads = gen_benches.expected_reads(ops)
    after_inverse = {(ops[index - 1][1], ops[index][1], reads[index]) for index in reads
                     if ops[index - 1][0] == "write" and ops[index - 1][2] == reads[index] ^ ONES}
    assert {(ROWS - 1, 0, 0x5555), (ROWS - 1, 0, 0xAAAA)} <= after_inverse
    between = [index for index in range(1, len(ops) - 1)
               if ops[index][0] == "write" and index - 1 in reads and index + 1 in reads
               and ops[index - 1][1] == ops[index + 1][1] != ops[index][1]
               and ops[index][2] == reads[index - 1] ^ ONES]
    assert between


def test_pattern_deck_prints_the_hazard_figures():
    text = gen_benches.pattern("1v2")
    for name in ("errors", "overlap_ns", "bl_droop_mv", "stray_wl_pct"):
        assert f'echo "{name} = ' in text
    reads = gen_benches.expected_reads(gen_benches.pattern_ops())
    assert all(f"meas tran wl_rise_{index} " in text for index in reads)


def test_read_access_times_each_edge_after_both_phases_and_the_opposite_data():
    ops = gen_benches.ACCESS_OPS
    reads = gen_benches.expected_reads(ops, gen_benches.ACCESS_PRESET)
    seen = set()
    for index, edge in gen_benches.ACCESS_TIMED:
        assert index - 1 in reads
        before, now = reads[index - 1], reads[index]
        assert now == before ^ ONES
        assert edge == ("rise" if now & 1 else "fall")
        seen.add(((gen_benches.ACCESS_IDLE + index) % 2, edge))
    assert seen == {(0, "rise"), (1, "rise"), (0, "fall"), (1, "fall")}


def test_read_access_first_read_leaves_q_as_it_starts():
    reads = gen_benches.expected_reads(gen_benches.ACCESS_OPS, gen_benches.ACCESS_PRESET)
    assert reads[0] == 0
    assert 0 not in dict(gen_benches.ACCESS_TIMED)


def test_timeline_stops_at_the_edge_after_the_last_operation():
    timeline = gen_benches.Timeline(gen_benches.ACCESS_OPS, "1v2", idle=1)
    assert timeline.edge(0) == 7.5
    assert timeline.stop == timeline.edge(len(gen_benches.ACCESS_OPS))


def test_pattern_benches_may_fail_exactly_the_reads_word_line_rises():
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "welltimed_sram.toml").read_text())
    reads = {f"wl_rise_{index}" for index in gen_benches.expected_reads(gen_benches.pattern_ops())}
    for bench in config["bench"]:
        if bench["name"] in ("pattern_1v2", "pattern_0v9"):
            assert {name for name in bench["may_fail"] if name.startswith("wl_rise_")} == reads
