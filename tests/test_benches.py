import importlib.util
import pathlib
import re

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "benches.py"
spec = importlib.util.spec_from_file_location("benches", SCRIPT)
benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benches)


def test_pattern_words_and_columns_are_distinct():
    words = benches.pattern_words()
    benches.check_pattern(words)
    assert len(words) == 16


def test_pattern_pairs_flip_every_bit():
    words = benches.pattern_words()
    for pair in range(8):
        assert words[2 * pair] ^ words[2 * pair + 1] == 0xFFFF


def test_two_row_memory_is_caught():
    # a decoder that ignores A1 to A3 returns word (address & 1) for every address
    words = benches.pattern_words()
    aliased = [words[address & 1] for address in range(16)]
    assert sum(a != b for a, b in zip(words, aliased)) >= 14


def test_repeated_words_are_refused():
    words = benches.pattern_words()
    words[5] = words[3]
    with pytest.raises(AssertionError):
        benches.check_pattern(words)


def test_repeated_columns_are_refused():
    words = [0x0003 * (index % 2) for index in range(16)]
    with pytest.raises(AssertionError):
        benches.check_pattern(words)


def test_inputs_change_a_quarter_period_before_the_edge():
    timeline = benches.Timeline([benches.cycle(reset=True), benches.cycle("write", 5, 0x8001)])
    edge = timeline.edges[1]
    changes = dict((pin, times) for pin, times in timeline.levels.items())
    assert (edge - 2.5e-9, 1) in changes["CS"]
    assert (edge - 2.5e-9, 1) in changes["A0"] and (edge - 2.5e-9, 0) in changes["A1"]
    assert (edge - 2.5e-9, 1) in changes["D15"]


def test_clock_rises_at_each_edge():
    timeline = benches.Timeline([benches.cycle(), benches.cycle()])
    wave = timeline.clock().split()
    assert wave[2:4] == ["5.0000n", "0"] and wave[4:6] == ["5.0500n", "{vdd}"]
    assert wave[6:8] == ["10.0000n", "{vdd}"] and wave[8:10] == ["10.0500n", "0"]
    assert "15.0000n" in wave


@pytest.mark.parametrize("name", ["access", "pattern", "main", "read_current", "standby", "kickback", "energy", "q_hold",
                                  "energy_consumers"])
def test_power_up_settles_before_the_first_edge(name):
    deck = benches.DECKS[name]()
    assert next(line for line in deck.splitlines() if line.startswith(".tran")).endswith(" uic")
    # the trim pins are static, so only the clocked inputs count
    for line, times in source_waves(deck):
        if not line.startswith("vsource_trim"):
            assert all(time == 0 or time >= 5.0 for time in times[1:]), line[:40]


def first_cycles(build):
    """The cycles of the first timeline that a deck builder makes."""
    captured = []
    original = benches.Timeline

    def spy(cycles):
        captured.append(list(cycles))
        return original(cycles)

    benches.Timeline = spy
    try:
        build()
    finally:
        benches.Timeline = original
    return captured[0]


def test_no_access_before_the_third_edge_after_reset():
    # the reset-release flag passes two flip-flops, and the clock gate samples it before its edge
    for build in (benches.access_deck, benches.pattern_deck, benches.main_deck, benches.read_current_deck,
                  benches.standby_deck):
        cycles = first_cycles(build)
        resets = [index for index, step in enumerate(cycles) if step["reset"]]
        for reset in resets:
            later = [index for index, step in enumerate(cycles)
                     if index > reset and step["kind"] != "idle" and step["reset_at"] is None]
            following = [index for index in later if not any(reset < other < index for other in resets)]
            if following:
                assert following[0] - reset >= 3, build.__name__


def pwl_times(wave):
    values = wave.split()
    return [float(values[index].rstrip("n")) for index in range(0, len(values), 2)]


def source_waves(deck):
    for line in deck.splitlines():
        if line.startswith("vsource_") and "pwl(" in line:
            yield line, pwl_times(line[line.index("pwl(") + 4:line.rindex(")")])


@pytest.mark.parametrize("name", ["access", "pattern", "main", "read_current", "standby", "kickback", "energy", "q_hold",
                                  "energy_consumers"])
def test_every_source_moves_forward_in_time(name):
    for line, times in source_waves(benches.DECKS[name]()):
        assert all(later >= earlier for earlier, later in zip(times, times[1:])), line[:40]


def test_a_backward_source_is_caught():
    assert pwl_times("0 0 29.5n 0 27n 1") == [0.0, 29.5, 27.0]


def test_energy_window_holds_two_reads():
    deck = benches.energy_deck()
    window = next(line for line in deck.splitlines() if line.startswith(".meas tran q_columns"))
    start = float(window.split("from=")[1].split("n")[0])
    stop = float(window.split("to=")[1].split("n")[0])
    assert abs((stop - start) - 20.0) < 1e-6
    assert "* vdd / 2 * 1e15" in deck


def test_q_hold_watches_the_second_read_against_each_stored_bit():
    deck = benches.q_hold_deck().splitlines()
    low = next(line for line in deck if line.startswith(".meas tran q1_low "))
    high = next(line for line in deck if line.startswith(".meas tran q0_high "))
    # word 0x6C92: bit 1 holds a one, so Q1 may only dip; bit 0 holds a zero, so Q0 may only rise
    assert " min v(Q1) " in low and " max v(Q0) " in high
    assert not any(line.startswith(".meas tran q0_low ") or line.startswith(".meas tran q1_high ") for line in deck)
    start = float(high.split("from=")[1].split("n")[0])
    stop = float(high.split("to=")[1].split("n")[0])
    # idle, write, read, read, idle from 5 ns on a 10 ns clock
    assert (start, stop) == (35.0, 45.0)


def test_q_hold_imbalances_one_column_only():
    deck = benches.q_hold_deck().splitlines()
    columns = [line for line in deck if line.startswith("xcolumn")]
    assert len(columns) == 16
    assert columns[0].endswith(" lyssram_column_probe")
    assert all(line.endswith(" lyssram_column") for line in columns[1:])
    probe = deck[deck.index(next(line for line in deck if line.startswith(".subckt lyssram_column_probe"))):]
    probe = probe[:probe.index(".ends lyssram_column_probe")]
    assert any(line.startswith("cprobe PROBE_STEP BL ") for line in probe)
    assert not any(line.startswith("cprobe") and " BLB " in line for line in probe)
    split = next(line for line in deck if line.startswith(".meas tran latch0 "))
    assert "v(xcore.xcolumn0.OUT)-v(xcore.xcolumn0.OUTB)" in split


@pytest.mark.parametrize("name", ["access", "pattern", "main", "read_current", "standby", "kickback", "energy", "q_hold",
                                  "energy_consumers"])
def test_decks_stay_within_the_par_limit(name):
    # ngspice stops on the hundredth call of par() in a deck
    assert benches.DECKS[name]().count("par(") <= 99


def test_kickback_window_spans_the_read_cycle():
    deck = benches.kickback_deck().splitlines()
    peak = next(line for line in deck if line.startswith(".meas tran split_high0 "))
    start = float(peak.split("from=")[1].split("n")[0])
    stop = float(peak.split("to=")[1].split("n")[0])
    # idle, write, read, idle from 5 ns on a 10 ns clock
    assert (start, stop) == (25.0, 35.0)
    assert " max v(SPLIT_HIGH0) " in peak
    assert any(line.startswith("bsplit_high15 SPLIT_HIGH15 0 ") for line in deck)


def measures(deck):
    return [line for line in deck.splitlines() if line.startswith(".meas ")]


def unsaved(deck):
    save = next(line for line in deck.splitlines() if line.startswith(".save "))
    kept = set(re.findall(r"v\(([^)]+)\)", save))
    read = set(node for line in measures(deck) for node in re.findall(r"v\(([^)]+)\)", line))
    assert read
    return read - kept, kept


@pytest.mark.parametrize("name", ["pattern", "main"])
def test_every_measured_node_is_saved(name):
    missing, kept = unsaved(benches.DECKS[name]())
    assert not missing
    assert len(kept) <= 20


def test_a_measured_node_left_unsaved_is_caught():
    deck = "\n".join(line.replace(" v(xcore.WRI)", "") if line.startswith(".save ") else line
                     for line in benches.pattern_deck().splitlines())
    assert unsaved(deck)[0] == {"xcore.WRI"}


@pytest.mark.parametrize("name", ["pattern", "main"])
def test_controller_outputs_move_near_the_clock_gates_delay(name):
    deck = benches.DECKS[name]().splitlines()
    model = next(line for line in deck if line.startswith(".model controller d_cosim"))
    delay = float(re.search(r" delay=([0-9.]+)p", model).group(1))
    # the bridges' default of 1 ns moved every enable a nanosecond late
    assert 50 <= delay <= 300
    assert "set xtrtol=7" in deck


def test_pattern_checks_fifteen_words_and_keeps_the_interrupted_write():
    deck = benches.pattern_deck()
    words = benches.pattern_words()
    wrong = [line for line in measures(deck) if re.match(r"\.meas tran read\d+_wrong ", line)]
    assert len(wrong) == 15
    sources = {line.split()[1]: line for line in deck.splitlines() if line.startswith("vsource_")}
    # RST_N falls once in the middle of a write cycle, besides the reset at the start
    rst = pwl_times(sources["RST_N_BENCH"][sources["RST_N_BENCH"].index("pwl(") + 4:-1])
    assert len(rst) >= 5
    errors = next(line for line in measures(deck) if line.startswith(".meas tran errors "))
    assert errors.count("_wrong") == 15
    assert len(set(words)) == 16


def test_pattern_idle_cycles_are_short():
    cycles = first_cycles(benches.pattern_deck)
    assert all(step["period"] <= 5e-9 for step in cycles if step["kind"] == "idle")
    assert sum(step["kind"] == "write" for step in cycles) == 17
    assert sum(step["kind"] == "read" for step in cycles) == 16


def test_main_reads_back_the_word_it_wrote():
    deck = benches.main_deck()
    lines = measures(deck)
    written = int(next(line for line in lines if line.startswith(".meas tran word_written ")).split("'")[1])
    wrong = next(line for line in lines if line.startswith(".meas tran read0_wrong "))
    # each bit is checked against the written word
    for bit in range(16):
        test = ">" if (written >> bit) & 1 else "<"
        assert f"(read0_q{bit} {test} vdd/2 ? 0 : 1)" in wrong
    word_read = next(line for line in lines if line.startswith(".meas tran word_read "))
    weights = {int(bit): int(weight) for weight, bit in re.findall(r"(\d+) \* \(read0_q(\d+) > vdd/2", word_read)}
    assert weights == {bit: 1 << bit for bit in range(16)}
    write = [line for line in deck.splitlines() if line.startswith("vsource_we ")]
    assert write


def test_main_is_short():
    deck = benches.main_deck()
    stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2].rstrip("n"))
    assert stop <= 45


def consumer_deck():
    return benches.energy_consumers_deck().splitlines()


def test_consumer_split_feeds_every_leaf_from_its_own_supply():
    deck = consumer_deck()
    body = deck[deck.index(next(line for line in deck if line.startswith(".subckt lyssram_column_consumers"))):]
    body = body[:body.index(".ends lyssram_column_consumers")]
    leaves = [line.split() for line in body if line.startswith("x")]
    assert len(leaves) == 20
    wanted = {"lyssram_bitcell": "VDD_CELLS", "lyssram_write_driver": "VDD_CELLS", "lyssram_precharge": "VDD_PRECHARGE",
              "lyssram_sense_amp": "VDD_SENSE", "lyssram_output_latch": "VDD_LATCHES"}
    for words in leaves:
        assert wanted[words[-1]] in words and "VDD" not in words
    core = [line for line in deck if line.startswith("xdelay ") or line.startswith("xphase ")]
    assert any(" VDD_DELAY VSS lyssram_delay_line" in line for line in core)
    assert any(" VDD_PHASE VSS lyssram_phase_gen" in line for line in core)
    assert not any(line.endswith(" lyssram_column") for line in deck)


def test_consumer_split_adds_up_to_its_own_total():
    deck = consumer_deck()
    meters = [line.split()[0] for line in deck if line.startswith("vmeter_")]
    assert len(meters) == 8
    # every meter hangs between the one supply and its consumer
    for line in deck:
        if line.startswith("vmeter_"):
            assert line.split()[2:] == ["VDD", "0"]
    total = next(line for line in deck if line.startswith(".meas tran e_read_fj "))
    assert sorted(re.findall(r"e_(\w+)_fj", total.split("param=")[1])) == sorted(m[len("vmeter_"):] for m in meters)
    assert any(line.startswith(".meas tran q_supply integ i(vsupply) ") for line in deck)
    assert any(line.startswith(".meas tran e_unassigned_fj param='e_supply_fj - e_read_fj'") for line in deck)
    assert "estimated wiring" in deck[0]


def test_consumer_split_averages_the_same_two_reads_as_the_energy_bench():
    split = next(line for line in consumer_deck() if line.startswith(".meas tran q_sense "))
    group = next(line for line in benches.energy_deck().splitlines() if line.startswith(".meas tran q_columns "))
    assert split.split("from=")[1] == group.split("from=")[1]
    assert "* vdd / 2 * 1e15" in "\n".join(consumer_deck())
