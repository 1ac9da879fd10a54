"""rx_logic builds cleanly in Icarus, Verilator and Yosys, and its reset state and registers read as documented."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
TOP = "rx_logic"
LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr t:$sr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def icarus(files, folder, top=TOP):
    code, log = run([tool("iverilog"), "-g2012", "-s", top, "-o", str(folder / "sim.vvp"),
                     *map(str, files)], folder)
    # Icarus says "sorry" where it simulates a construct only in part
    return code == 0 and not re.search(r"error|sorry", log, re.IGNORECASE), log


def verilator(files, folder, top=TOP):
    code, log = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top,
                     *map(str, files)], folder)
    return code == 0, log


def yosys(files, folder, top=TOP):
    # read_slang turns a latch in always_comb into a combinational loop, which check finds
    script = (f"read_slang {' '.join(map(str, files))} --top {top}; synth -top {top}; "
              f"select -assert-none {LATCH_CELLS}; check -assert")
    code, log = run([tool("yosys"), "-p", script], folder)
    return code == 0 and "Latch inferred" not in log and "End of script" in log, log


def test_sources_present():
    names = {path.stem for path in RTL}
    assert {"rx_logic", "rx_capture", "clock_divider", "gearbox", "prbs", "regs", "sequencer",
            "offset_cal", "lms", "reset_sync"} <= names


# the three tools on the design

def test_icarus_builds(tmp_path):
    ok, log = icarus(RTL, tmp_path)
    assert ok, log


def test_verilator_lint_is_clean(tmp_path):
    ok, log = verilator(RTL, tmp_path)
    assert ok, log


def test_yosys_synthesis_has_no_latch(tmp_path):
    ok, log = yosys(RTL, tmp_path)
    assert ok, log[-3000:]
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF\w*$", log, re.M))
    assert flops > 500, "synthesis kept too few flops for the design"


# the checks must catch a broken design

LATCH = """
module rx_logic (input logic enable, input logic value, output logic held);
    always_comb
        if (enable)
            held = value;
endmodule
"""


def test_checks_fail_on_a_garbled_source(tmp_path):
    broken = tmp_path / "lms.sv"
    broken.write_text((ROOT / "rtl" / "lms.sv").read_text().replace("endmodule", "endmodul"))
    files = [path for path in RTL if path.name != "lms.sv"] + [broken]
    assert not icarus(files, tmp_path)[0]
    assert not verilator(files, tmp_path)[0]
    assert not yosys(files, tmp_path)[0]


def test_checks_fail_on_a_missing_module(tmp_path):
    files = [path for path in RTL if path.name != "sequencer.sv"]
    assert not icarus(files, tmp_path)[0]
    assert not verilator(files, tmp_path)[0]


def test_yosys_check_finds_a_latch(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text(LATCH)
    assert not yosys([source], tmp_path)[0]


# reset state and registers, in Icarus

BENCH = """
`timescale 1ps/1ps
module reset_bench;
    logic clk2 = 0, rst_n;
    logic [7:0] d = 0;
    logic [3:0] e = 0;
    logic host_sel = 0, host_write = 0;
    logic [4:0] host_addr = 0;
    logic [15:0] host_wdata = 0;
    logic clk500, mute, ready, fail;
    logic [31:0] word, gen_word;
    logic [15:0] err_word, host_rdata;
    logic [6:0] path, tap;
    logic [5:0] trim_e, trim_o, trim_x, thr;
    logic [2:0] tau;
    logic [1:0] peak;
    int rises = 0;

    rx_logic dut (.*);

    always #250 clk2 = ~clk2;
    always @(posedge clk500) rises++;

    task automatic access(input logic write, input logic [4:0] address, input logic [15:0] value);
        @(negedge clk500);
        host_sel = 1; host_write = write; host_addr = address; host_wdata = value;
        @(negedge clk500);
        host_sel = 0;
        if (!write)
            $display("read %02h %04h", address, host_rdata);
    endtask

    initial begin
        #1 rst_n = 0;
        #100;
        $display("reset %b %h %h %b %h %h %h %h %h %h %h %h %b %b %h %h",
                 clk500, word, err_word, mute, path, trim_e, trim_o, trim_x, thr, tap, tau, peak,
                 ready, fail, host_rdata, gen_word);
        #5000 rst_n = 1;
        #20000;
        $display("rises %0d", rises);
        access(0, 5'h00, 0);
        access(0, 5'h0E, 0);
        access(1, 5'h0E, 16'd1234);
        access(0, 5'h0E, 0);
        access(1, 5'h1F, 16'hFFFF);
        access(0, 5'h1F, 0);
        access(0, 5'h14, 0);
        access(0, 5'h0D, 0);
        access(0, 5'h02, 0);
        access(0, 5'h18, 0);
        access(0, 5'h19, 0);
        access(1, 5'h1A, 16'h0007);
        access(0, 5'h01, 0);
        access(0, 5'h1A, 0);
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def reset_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset")
    bench = folder / "reset_bench.sv"
    bench.write_text(BENCH)
    ok, log = icarus(RTL + [bench], folder, top="reset_bench")
    assert ok, log
    code, log = run([tool("vvp"), "-n", str(folder / "sim.vvp")], folder)
    assert code == 0, log
    return log


def value(log, pattern):
    match = re.search(pattern, log, re.M)
    assert match, f"no line matching {pattern!r} in:\n{log}"
    return match.group(1)


def test_outputs_known_in_reset(reset_log):
    line = value(reset_log, r"^reset (.*)$")
    assert not re.search(r"[xz]", line, re.IGNORECASE), line

    # clk500 low, words zero, mute on, peak 1 and tau 3, the rest zero
    assert line.split() == ["0", "00000000", "0000", "1", "00", "00", "00", "00", "00", "00",
                            "3", "1", "0", "0", "0000", "00000000"]


def test_clk500_is_clk2_over_four(reset_log):
    # 20 ns after release at 2 GHz, less the two synchroniser cycles and the first half period
    assert 9 <= int(value(reset_log, r"^rises (\d+)$")) <= 10


def test_registers_read_as_mapped(reset_log):
    reads = re.findall(r"^read (\w\w) (\w{4})$", reset_log, re.M)
    assert reads == [("00", "eb01"), ("0e", "07d0"), ("0e", "04d2"), ("1f", "0000"),
                     ("14", "7525"), ("0d", "0001"), ("02", "0001"), ("18", "0005"), ("19", "0000"),
                     ("01", "0010"), ("1a", "0000")]


# the LMS regressors against a reference on random words, in Icarus

LMS_BENCH = """
`timescale 1ps/1ps
module lms_bench;
    logic clk = 0, rst_n;
    logic [31:0] word = 0;
    logic [15:0] err_word = 0;
    logic [5:0] thr;
    logic [1:0] peak;
    logic [6:0] tap;
    logic [2:0] tau;
    logic thr_over_range, thr_under_range, tap_over_range, settled;
    logic [63:0] state = 64'h0123_4567_89AB_CDEF;

    lms dut (.clk, .rst_n, .clear(1'b0), .word, .err_word, .thr_run(1'b0), .thr_limit_fails(1'b0),
             .peak_run(1'b0), .tap_run(1'b0), .tap_limit_fails(1'b0), .tau_run(1'b0), .gear(2'd0),
             .thr_shift(4'd5), .tap_shift_coarse(4'd2), .tap_shift_fine(4'd4), .tap_shift_track(4'd7), .hold(4'd0),
             .load(4'd0), .thr_value(6'd0), .peak_value(2'd0), .tap_value(7'd0), .tau_value(3'd0),
             .thr, .peak, .tap, .tau, .thr_over_range, .thr_under_range, .tap_over_range, .settled);

    always #1000 clk = ~clk;

    initial begin
        #1 rst_n = 0;
        #10 rst_n = 1;
        repeat (2000) begin
            @(negedge clk);
            $display("cycle %h %h %0d %0d %0d %0d", word, err_word, dut.thr_net, dut.peak_net,
                     dut.tap_net, dut.tau_net);
            state = state ^ (state << 13);
            state = state ^ (state >> 7);
            state = state ^ (state << 17);
            word = state[31:0];
            err_word = state[47:32];
        end
        $finish;
    end
endmodule
"""


def lms_reference(words, errors):
    """Per word: thr, peak, tap and tau sums as the design defines them, from exact arithmetic."""
    bits = [word >> i & 1 for word in words for i in range(32)]
    signs = [2 * bit - 1 for bit in bits]
    error = [error >> i & 1 for error in errors for i in range(16)]
    filtered, carried = [], 0.0
    for sign in signs:
        carried = sign + 7 / 8 * carried
        filtered.append(carried)

    def agree(n, lag):
        return 1 if error[n // 2] == bits[n - lag] else -1

    rows = []
    for w in range(1, len(words)):
        even = [32 * w + p for p in range(0, 32, 2) if bits[32 * w + p]]
        thr = sum(1 if error[n // 2] else -1 for n in even)
        peak = sum(agree(n, 1) for n in even)
        late = sum(agree(n, lag) for n in even for lag in (8, 9, 11, 13, 15, 17, 18, 19))
        early = sum(agree(n, lag) for n in even for lag in (3, 4, 5))
        tap_positions = [32 * w + p for p in (2, 10, 18, 26) if bits[32 * w + p]]
        tap = [(1 if error[n // 2] else -1) * (1 if filtered[n - 3] >= 0 else -1) for n in tap_positions]
        near_zero = any(abs(filtered[n - 3]) < 0.1 for n in tap_positions)
        rows.append((thr, peak, sum(tap), 16 * late - 12 * early, near_zero))
    return rows


def parse_cycles(log):
    rows = []
    for line in log.splitlines():
        if line.startswith("cycle "):
            fields = line.split()
            if len(fields) != 7:
                raise ValueError(f"garbled line {line!r}")
            rows.append((int(fields[1], 16), int(fields[2], 16), *map(int, fields[3:])))
    if not rows:
        raise ValueError("no cycle lines in the simulation log")
    return rows


def test_parse_cycles_refuses_garbled_logs():
    with pytest.raises(ValueError):
        parse_cycles("nothing here\n")
    with pytest.raises(ValueError):
        parse_cycles("cycle 0000ffff 00ff 1 2\n")
    with pytest.raises(ValueError):
        parse_cycles("cycle 0000ffff 00ff 1 2 x 4\n")


@pytest.fixture(scope="module")
def lms_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lms")
    bench = folder / "lms_bench.sv"
    bench.write_text(LMS_BENCH)
    ok, log = icarus([ROOT / "rtl" / "lms.sv", bench], folder, top="lms_bench")
    assert ok, log
    code, log = run([tool("vvp"), "-n", str(folder / "sim.vvp")], folder)
    assert code == 0, log
    return parse_cycles(log)


def test_lms_regressors_match_reference(lms_rows):
    words = [row[0] for row in lms_rows]
    errors = [row[1] for row in lms_rows]
    expected = lms_reference(words, errors)

    # the design shows a word's thr and peak sums one cycle after the word, tau and tap three
    thr = [row[2] for row in lms_rows[2:]]
    peak = [row[3] for row in lms_rows[2:]]
    tau = [row[5] for row in lms_rows[4:]]
    tap = [row[4] for row in lms_rows[4:]]
    assert thr == [row[0] for row in expected[:len(thr)]]
    assert peak == [row[1] for row in expected[:len(peak)]]
    assert tau == [row[3] for row in expected[:len(tau)]]

    # the filter keeps 1/32 steps, so only samples with f near zero may differ
    misses = [i for i, value in enumerate(tap[100:], 100)
              if value != expected[i][2] and not expected[i][4]]
    assert len(misses) <= len(tap) // 100, misses[:10]


# peaking tie-break: two codes with block sums of equal size and opposite sign

PEAK_BENCH = """
`timescale 1ps/1ps
module peak_bench;
    logic clk = 0, rst_n = 0, peak_run = 0;
    logic [3:0] load = 0;
    logic [1:0] start_code;
    logic [31:0] word = 0;
    logic [15:0] err_word = 0;
    logic [5:0] thr;
    logic [1:0] peak;
    logic [6:0] tap;
    logic [2:0] tau;
    logic thr_over_range, thr_under_range, tap_over_range, settled;

    lms dut (.clk, .rst_n, .clear(1'b0), .word, .err_word, .thr_run(1'b0), .thr_limit_fails(1'b0),
             .peak_run, .tap_run(1'b0), .tap_limit_fails(1'b0), .tau_run(1'b0), .gear(2'd0),
             .thr_shift(4'd5), .tap_shift_coarse(4'd2), .tap_shift_fine(4'd4), .tap_shift_track(4'd7), .hold(4'd0),
             .load, .thr_value(6'd0), .peak_value(start_code), .tap_value(7'd0), .tau_value(3'd0),
             .thr, .peak, .tap, .tau, .thr_over_range, .thr_under_range, .tap_over_range, .settled);

    always #1000 clk = ~clk;

    // one 256-sample block of all-ones words, error all above or all below,
    // then words with no sample until the pipeline is empty
    task automatic block(input logic above);
        repeat (16) begin
            @(negedge clk);
            word = '1;
            err_word = above ? '1 : '0;
        end
        repeat (8) begin
            @(negedge clk);
            word = '0;
            err_word = '0;
        end
    endtask

    initial begin
        if (!$value$plusargs("start=%d", start_code))
            $fatal(1, "no +start");
        #10 rst_n = 1;
        @(negedge clk) load = 4'b0010;
        @(negedge clk) load = 4'b0000;
        @(negedge clk) peak_run = 1;
        block(start_code == 2'd1);
        $display("visited %0d then %0d", start_code, peak);
        block(start_code != 2'd1);
        $display("scores %0d %0d %0d %0d last %0d", dut.peak_score[0], dut.peak_score[1],
                 dut.peak_score[2], dut.peak_score[3], peak);
        @(negedge clk) peak_run = 0;
        repeat (4) @(negedge clk);
        $display("applied %0d", peak);
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("start, other", [(1, 2), (2, 1)])
def test_peak_tie_takes_the_lower_code(tmp_path, start, other):
    bench = tmp_path / "peak_bench.sv"
    bench.write_text(PEAK_BENCH)
    ok, log = icarus([ROOT / "rtl" / "lms.sv", bench], tmp_path, top="peak_bench")
    assert ok, log
    code, log = run([tool("vvp"), "-n", str(tmp_path / "sim.vvp"), f"+start={start}"], tmp_path)
    assert code == 0, log
    visited = re.search(r"visited (\d+) then (\d+)", log)
    scores = re.search(r"scores (\d+) (\d+) (\d+) (\d+) last (\d+)", log)
    applied = re.search(r"applied (\d+)", log)
    assert visited and scores and applied, log

    # the walk visits both codes, leaves equal sizes and ends where it started
    assert (int(visited[1]), int(visited[2])) == (start, other)
    values = [int(value) for value in scores.groups()]
    assert values[1] == values[2] < 1023 and int(scores[5]) == start
    assert int(applied[1]) == 1


# offset search: the nearer of the last two codes

OFFSET_BENCH = """
`timescale 1ps/1ps
module offset_bench;
    logic clk = 0, rst_n = 0, start_path = 0, start_trim = 0;
    logic [31:0] word;
    logic [15:0] err_word;
    logic [6:0] path;
    logic [5:0] trim_e, trim_o, trim_x;
    logic done, path_at_limit;
    logic [2:0] trim_at_limit;
    int crossing [4], low [4], high [4];
    int cycles, dones;

    offset_cal dut (.clk, .rst_n, .clear(1'b0), .word, .err_word, .start_path, .start_trim,
                    .dwell(16'd24), .hold(4'd0), .load(4'd0), .path_value(7'd0), .trim_e_value(6'd0),
                    .trim_o_value(6'd0), .trim_x_value(6'd0), .path, .trim_e, .trim_o, .trim_x, .done,
                    .path_at_limit, .trim_at_limit);

    always #1000 clk = ~clk;

    function automatic int signed_pins(input logic [6:0] pins, input int width);
        int magnitude = int'(pins) & ((1 << (width - 1)) - 1);
        return pins[width - 1] ? -magnitude : magnitude;
    endfunction

    // ones of 16 decisions a cycle: none below the crossing code c, LOW at c,
    // HIGH at c + 1 and all above
    function automatic int ones(input int index, input int code);
        if (code < crossing[index])
            return 0;
        else if (code == crossing[index])
            return low[index];
        else if (code == crossing[index] + 1)
            return high[index];
        return 16;
    endfunction

    function automatic logic [15:0] first(input int count);
        return 16'((32'd1 << count) - 1);
    endfunction

    always_comb begin
        logic [15:0] even, odd, error;
        if (dut.trims) begin
            even  = first(ones(1, signed_pins({1'b0, trim_e}, 6)));
            odd   = first(ones(2, signed_pins({1'b0, trim_o}, 6)));
            error = first(ones(3, signed_pins({1'b0, trim_x}, 6)));
        end else begin
            even  = first(ones(0, signed_pins(path, 7)));
            odd   = even;
            error = even;
        end
        for (int i = 0; i < 16; i++) begin
            word[2 * i]     = even[i];
            word[2 * i + 1] = odd[i];
        end
        err_word = error;
    end

    always @(posedge clk) if (done) dones++;

    task automatic search(input logic trims);
        @(negedge clk);
        start_path = !trims;
        start_trim = trims;
        @(negedge clk);
        start_path = 0;
        start_trim = 0;
        cycles = 1;
        while (!done) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    initial begin
        string text;
        int c, at_c, above_c;
        for (int i = 0; i < 4; i++) begin
            if (!$value$plusargs($sformatf("s%0d=%%s", i), text) || $sscanf(text, "%d,%d,%d", c, at_c, above_c) != 3)
                $fatal(1, "no +s%0d=c,low,high", i);
            crossing[i] = c;
            low[i] = at_c;
            high[i] = above_c;
        end
        #10 rst_n = 1;
        search(0);
        $display("path %0d limit %0d cycles %0d", signed_pins(path, 7), path_at_limit, cycles);
        search(1);
        $display("trims %0d %0d %0d limits %b cycles %0d", signed_pins({1'b0, trim_e}, 6),
                 signed_pins({1'b0, trim_o}, 6), signed_pins({1'b0, trim_x}, 6), trim_at_limit, cycles);
        repeat (40) @(negedge clk);
        $display("dones %0d", dones);
        $finish;
    end
endmodule
"""

OFFSET_DWELL = 24


@pytest.fixture(scope="module")
def offset_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    bench = folder / "offset_bench.sv"
    bench.write_text(OFFSET_BENCH)
    ok, log = icarus([ROOT / "rtl" / "offset_cal.sv", bench], folder, top="offset_bench")
    assert ok, log
    return folder


def offset_search(folder, searches):
    """Path and trim codes where offset_cal ends; searches holds (c, ones at c, ones at c + 1)
    for the path and the even, odd and error slicers."""
    plusargs = [f"+s{i}={c},{low},{high}" for i, (c, low, high) in enumerate(searches)]
    code, log = run([tool("vvp"), "-n", str(folder / "sim.vvp"), *plusargs], folder)
    assert code == 0, log
    path = re.search(r"^path (-?\d+) limit (\d) cycles (\d+)$", log, re.M)
    trims = re.search(r"^trims (-?\d+) (-?\d+) (-?\d+) limits (\d+) cycles (\d+)$", log, re.M)
    dones = re.search(r"^dones (\d+)$", log, re.M)
    assert path and trims and dones, log
    return {"path": int(path[1]), "trims": tuple(int(value) for value in trims.groups()[:3]),
            "path_limit": path[2] == "1", "trim_limits": trims[4], "path_cycles": int(path[3]),
            "trim_cycles": int(trims[5]), "dones": int(dones[1])}


# Ones of 16 decisions at c and c + 1: 3 and 10 leave c + 1 nearer, 7 and 14 leave c
# nearer, and 6 and 10 are a tie.
@pytest.mark.parametrize("searches, path, trims", [
    ([(5, 3, 10), (-3, 3, 10), (7, 7, 14), (0, 6, 10)], 6, (-2, 7, 0)),
    ([(-4, 7, 14), (3, 6, 10), (-10, 3, 10), (12, 7, 14)], -4, (3, -9, 12)),
    ([(-20, 6, 10), (-1, 7, 14), (20, 6, 10), (-8, 3, 10)], -20, (-1, 20, -7)),
])
def test_offset_search_keeps_the_nearer_of_its_last_two_codes(offset_build, searches, path, trims):
    found = offset_search(offset_build, searches)
    assert found["path"] == path
    assert found["trims"] == trims
    assert not found["path_limit"] and found["trim_limits"] == "000"


def test_offset_search_keeps_the_top_code(offset_build):
    found = offset_search(offset_build, [(63, 7, 16), (31, 7, 16), (31, 8, 16), (30, 3, 10)])
    assert found["path"] == 63 and found["path_limit"]
    assert found["trims"] == (31, 31, 31)
    assert found["trim_limits"] == "111"


def test_offset_search_takes_one_step_more_than_its_bits(offset_build):
    found = offset_search(offset_build, [(5, 3, 10), (-3, 3, 10), (7, 7, 14), (0, 6, 10)])
    assert found["path_cycles"] == 8 * OFFSET_DWELL + 1
    assert found["trim_cycles"] == 7 * OFFSET_DWELL + 1
    assert found["dones"] == 2
