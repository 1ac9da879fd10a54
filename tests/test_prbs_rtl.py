"""The PRBS generator and checker of rx_logic in Icarus, against ebetail.prbs."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ebetail import prbs

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "prbs_pkg.sv", ROOT / "rtl" / "prbs.sv", ROOT / "rtl" / "prbs_generator.sv"]

# the checker's counts (rtl/prbs.sv)
LOCK_WORDS = 16
UNLOCK_ERRORS = 8
UNLOCK_WORDS = 4

# One stimulus row a clock: [31:0] received word, [32] clear, [33] checker pattern,
# [34] generator enable, [35] generator pattern, [36] insert an error.
BENCH = """
`timescale 1ps/1ps
module prbs_bench;
    logic clk = 0, rst_n = 0;
    logic [39:0] rows [0:65535];
    logic [39:0] row = '0;
    logic [31:0] error_count, gen_word;
    logic lock;
    int count;

    prbs pattern_checker (.clk, .rst_n, .word(row[31:0]), .long_pattern(row[33]), .clear(row[32]),
                  .error_count, .lock);
    prbs_generator pattern_generator (.clk, .rst_n, .enable(row[34]), .long_pattern(row[35]),
                                      .inject(row[36]), .word(gen_word));

    always #1000 clk = ~clk;

    initial begin
        if (!$value$plusargs("rows=%d", count))
            $fatal(1, "no +rows");
        $readmemh("rows.hex", rows);
        #5500 rst_n = 1;
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            row = rows[i];
            if (row[38]) begin
                force pattern_checker.error_count = 32'hFFFF_FFF0;
                #1 release pattern_checker.error_count;
            end
            @(posedge clk);
            #1 $display("row %0d %0d %h", lock, error_count, gen_word);
        end
        $finish;
    end
endmodule
"""

PRELOAD = 1 << 38


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def build(folder, sources=SOURCES):
    """Compile the bench; returns (ok, log)."""
    bench = folder / "prbs_bench.sv"
    bench.write_text(BENCH)
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "prbs_bench", "-o", str(folder / "sim.vvp"),
                             *map(str, sources), str(bench)],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    return result.returncode == 0 and not re.search(r"error|sorry", log, re.IGNORECASE), log


def row(word=0, clear=False, long_pattern=False, enable=False, gen_long=False, inject=False):
    return (word | clear << 32 | long_pattern << 33 | enable << 34 | gen_long << 35
            | inject << 36)


def parse_rows(log, count):
    """(lock, error_count, gen_word) after each row's clock edge."""
    found = []
    for line in log.splitlines():
        if line.startswith("row "):
            fields = line.split()
            if len(fields) != 4 or not re.fullmatch(r"[01]", fields[1]):
                raise ValueError(f"garbled line {line!r}")
            found.append((int(fields[1]), int(fields[2]), int(fields[3], 16)))
    if len(found) != count:
        raise ValueError(f"{len(found)} result lines for {count} rows")
    return found


def simulate(folder, rows):
    ok, log = build(folder)
    assert ok, log
    (folder / "rows.hex").write_text("".join(f"{value:010x}\n" for value in rows))
    result = subprocess.run([tool("vvp"), "-n", str(folder / "sim.vvp"), f"+rows={len(rows)}"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse_rows(result.stdout, len(rows))


def words_of(bits):
    """32-bit words, bit 0 first in time."""
    bits = np.asarray(bits, dtype=np.uint64).reshape(-1, 32)
    return [int(value) for value in (bits << np.arange(32, dtype=np.uint64)).sum(axis=1)]


def bits_of(words):
    return np.array([word >> i & 1 for word in words for i in range(32)], dtype=np.uint8)


def stream(order, count, seed=0x5A5A5A5):
    """count words of PRBS order from a state away from all ones."""
    return words_of(prbs.sequence(order, 32 * count, seed & ((1 << order) - 1)))


def checker_rows(words, order, clear_at=()):
    return [row(word, clear=i in clear_at, long_pattern=order == 31) for i, word in enumerate(words)]


def first_lock(results):
    return next((i for i, (lock, _, _) in enumerate(results) if lock), None)


# the bench itself

def test_parse_rows_refuses_garbled_logs():
    with pytest.raises(ValueError):
        parse_rows("nothing\n", 1)
    with pytest.raises(ValueError):
        parse_rows("row x 0 00000000\n", 1)
    with pytest.raises(ValueError):
        parse_rows("row 1 0 00000000\n", 2)


def test_build_fails_on_a_garbled_source(tmp_path):
    garbled = tmp_path / "prbs.sv"
    garbled.write_text(SOURCES[0].read_text().replace("endmodule", "endmodul"))
    assert not build(tmp_path, [garbled, SOURCES[1]])[0]


def test_build_fails_on_a_missing_module(tmp_path):
    assert not build(tmp_path, [SOURCES[0]])[0]
    assert not build(tmp_path, [SOURCES[1]])[0]


def test_word_packing_round_trips():
    bits = prbs.sequence(7, 64)
    assert words_of(bits)[0] & 1 == bits[0]
    assert words_of(bits)[0] >> 31 == bits[31]
    assert np.array_equal(bits_of(words_of(bits)), bits)


# generator

@pytest.mark.parametrize("order", [7, 31])
def test_generator_follows_the_sequence_and_an_insert_flips_one_bit(tmp_path, order):
    count, inserted = 300, 200
    rows = [row()] * 3
    rows += [row(enable=True, gen_long=order == 31, inject=i == inserted) for i in range(count)]
    results = simulate(tmp_path, rows)
    assert [gen for _, _, gen in results[:3]] == [0, 0, 0]

    sent = bits_of([gen for _, _, gen in results[3:]])
    expected = prbs.sequence(order, 32 * count)
    wrong = np.flatnonzero(sent != expected)
    assert list(wrong) == [32 * inserted]


@pytest.mark.parametrize("order", [7, 31])
def test_generator_restarts_from_all_ones_when_enabled_again(tmp_path, order):
    on = row(enable=True, gen_long=order == 31)
    results = simulate(tmp_path, [on] * 5 + [row()] * 2 + [on] * 5)
    assert [gen for _, _, gen in results[5:7]] == [0, 0]
    expected = words_of(prbs.sequence(order, 32 * 5))
    assert [gen for _, _, gen in results[:5]] == expected
    assert [gen for _, _, gen in results[7:]] == expected


@pytest.mark.parametrize("first, then", [(31, 7), (7, 31)])
def test_generator_starts_the_new_pattern_from_all_ones_on_a_switch(tmp_path, first, then):
    # The 7th PRBS31 word from all ones ends in 7 zeros, a dead PRBS7 state.
    assert words_of(prbs.sequence(31, 32 * 7))[6] >> 25 == 0
    switched, count = 7, 40
    rows = [row(enable=True, gen_long=first == 31)] * switched
    rows += [row(enable=True, gen_long=then == 31)] * count
    results = simulate(tmp_path, rows)
    assert [gen for _, _, gen in results[:switched]] == words_of(prbs.sequence(first, 32 * switched))
    assert [gen for _, _, gen in results[switched:]] == words_of(prbs.sequence(then, 32 * count))


# checker on a clean stream

@pytest.mark.parametrize("order", [7, 31])
def test_checker_locks_on_a_clean_stream_after_its_clean_words(tmp_path, order):
    results = simulate(tmp_path, checker_rows(stream(order, 200), order))

    # Seeded on row 0, then LOCK_WORDS clean words, the last of which sets lock. The pattern
    # bit leaves reset at PRBS7, so on PRBS31 row 0 is a pattern change and row 1 the seed.
    locked = LOCK_WORDS + (order == 31)
    assert first_lock(results) == locked
    assert all(lock for lock, _, _ in results[locked:])
    assert results[-1][1] == 0


@pytest.mark.parametrize("order", [7, 31])
def test_checker_counts_each_bit_error_once(tmp_path, order):
    words = stream(order, 400)

    # one bit in each of seven words, two in another, and a whole word inverted
    flips = {40: 1 << 0, 57: 1 << 31, 58: 1 << 5, 100: 1 << 17, 101: 1 << 18, 230: 1 << 30,
             300: 1 << 1, 320: 1 << 3 | 1 << 29, 350: 0xFFFF_FFFF}
    for index, mask in flips.items():
        words[index] ^= mask
    results = simulate(tmp_path, checker_rows(words, order, clear_at={30}))
    expected = sum(bin(mask).count("1") for mask in flips.values())
    assert expected == 41
    assert results[-1][1] == expected
    assert all(lock for lock, _, _ in results[30:])

    # a word's errors reach the counter on the edge after its own
    assert results[40][1] == 0 and results[41][1] == 1
    assert results[321][1] == 9


@pytest.mark.parametrize("order", [7, 31])
def test_errors_before_lock_are_not_counted_and_clear_empties_the_counter(tmp_path, order):
    words = stream(order, 120)
    words[5] ^= 1 << 0
    words[60] ^= 1 << 2
    words[61] ^= 1 << 2
    results = simulate(tmp_path, checker_rows(words, order, clear_at={100}))

    # the error in row 5 restarts the clean run from its own word
    assert first_lock(results) == 5 + LOCK_WORDS
    assert results[99][1] == 2
    assert results[100][1] == 0 and results[-1][1] == 0


def test_counter_saturates(tmp_path):
    words = stream(7, 60)
    words[50] ^= 0xFF
    words[52] ^= 0xFFF
    rows = checker_rows(words, 7)
    rows[40] |= PRELOAD
    results = simulate(tmp_path, rows)
    assert results[40][1] == 0xFFFF_FFF0
    assert results[51][1] == 0xFFFF_FFF8
    assert results[-1][1] == 0xFFFF_FFFF


# lock loss

@pytest.mark.parametrize("order", [7, 31])
def test_lock_holds_through_three_bad_words_and_falls_on_the_fourth(tmp_path, order):
    words = stream(order, 200)
    for index in (50, 51, 52):
        words[index] ^= 0xFFFF_FFFF
    for index in range(120, 124):
        words[index] ^= 0x0F0F_0F0F
    results = simulate(tmp_path, checker_rows(words, order, clear_at={40}))
    assert all(lock for lock, _, _ in results[40:124])
    assert results[60][1] == 96

    # the fourth bad word drops lock on the edge after its own, and the checker seeds on the next
    assert results[123][:2] == (1, 96 + 3 * 16)
    assert results[124][:2] == (0, 96 + 4 * 16)
    relock = first_lock(results[124:]) + 124
    assert relock == 125 + LOCK_WORDS
    assert results[-1][1] == 96 + 4 * 16


def test_fewer_than_unlock_errors_a_word_keep_lock(tmp_path):
    words = stream(7, 200)
    for index in range(60, 160):
        words[index] ^= (1 << UNLOCK_ERRORS - 1) - 1
    results = simulate(tmp_path, checker_rows(words, 7, clear_at={40}))
    assert all(lock for lock, _, _ in results[40:])
    assert results[-1][1] == 100 * (UNLOCK_ERRORS - 1)


# streams that must never lock

@pytest.mark.parametrize("order", [7, 31])
@pytest.mark.parametrize("constant", [0, 0xFFFF_FFFF])
def test_constant_stream_never_locks(tmp_path, order, constant):
    results = simulate(tmp_path, checker_rows([constant] * 2000, order))
    assert first_lock(results) is None
    assert results[-1][1] == 0


@pytest.mark.parametrize("order", [7, 31])
@pytest.mark.parametrize("constant", [0, 0xFFFF_FFFF])
def test_constant_stream_drops_lock(tmp_path, order, constant):
    words = stream(order, 60) + [constant] * 1000
    results = simulate(tmp_path, checker_rows(words, order))
    assert results[59][0] == 1
    assert not any(lock for lock, _, _ in results[60 + UNLOCK_WORDS + 1:])


@pytest.mark.parametrize("sent, expected", [(7, 31), (31, 7)])
def test_the_other_pattern_never_locks(tmp_path, sent, expected):
    results = simulate(tmp_path, checker_rows(stream(sent, 2000), expected))
    assert first_lock(results) is None
    assert results[-1][1] == 0


# pattern switch

@pytest.mark.parametrize("delay", [0, 30])
def test_switch_while_running_relocks_with_no_errors(tmp_path, delay):
    """The stream goes from PRBS7 to PRBS31 at row 100 and the pattern bit follows DELAY rows later."""
    words = stream(7, 100) + stream(31, 300, seed=0x7FFF_FFFF)
    switch = 100 + delay
    rows = [row(word, long_pattern=i >= switch, clear=i == 260) for i, word in enumerate(words)]
    results = simulate(tmp_path, rows)
    assert results[99][0] == 1

    # the pattern change drops lock at once, and PRBS31 under the PRBS7 rule never relocks
    assert results[switch][0] == 0
    relock = first_lock(results[switch:]) + switch
    assert relock == switch + 1 + LOCK_WORDS
    assert all(lock for lock, _, _ in results[relock:])
    assert results[260][1] == 0 and results[-1][1] == 0
