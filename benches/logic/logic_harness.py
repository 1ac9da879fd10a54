"""rx_logic in Icarus with the bit-by-bit model as its lane, stepped one 2 GHz word at a time."""

from cocotb.triggers import ReadOnly, RisingEdge, Timer

import logic_cases
from logic_cases import CLK2_PS, CODE_NAMES, DATA_FIELDS, STATUS_FIELDS, CaseFailure

RESET_CYCLES = 16
RELEASE_CYCLES = 32
IDENTIFIER = 0xEB01

# register map (doc/logic.rst)
REG = {
    "id": 0x00, "control": 0x01, "status": 0x02, "freeze": 0x03, "override": 0x04,
    "path": 0x05, "trim_e": 0x06, "trim_o": 0x07, "trim_x": 0x08, "thr": 0x09, "peak": 0x0A,
    "tap": 0x0B, "tau": 0x0C, "mute": 0x0D,
    "dc_wait": 0x0E, "cal_dwell": 0x0F, "settle": 0x10, "peak_time": 0x11, "adapt_time": 0x12,
    "timeout": 0x13, "loop_gain": 0x14, "err_lo": 0x15, "err_hi": 0x16, "prbs_status": 0x17,
    "thr_floor": 0x18, "generator": 0x19, "command": 0x1A,
}
CONTROL_HOLD = 1 << 1
CONTROL_PATTERN31 = 1 << 2
CONTROL_TRACK = 1 << 4
COMMAND_RESTART = 1 << 0
COMMAND_CLEAR = 1 << 1
COMMAND_CLEAR_LOST = 1 << 2
GENERATOR_ENABLE = 1 << 0
GENERATOR_PATTERN31 = 1 << 1
GENERATOR_INSERT = 1 << 2

# FREEZE and OVERRIDE bits, and the mute override
FREEZE_BIT = {"path": 0, "trim_e": 1, "trim_o": 2, "trim_x": 3, "thr": 4, "peak": 5, "tap": 6, "tau": 7}
OVERRIDE_MUTE = 1 << 8

STATE = {"idle": 0, "dc_wait": 1, "path_cal": 2, "trim_cal": 3, "settle": 4, "peak": 5, "adapt": 6,
         "ready": 7, "fail": 8}
CAUSE = {"none": 0, "path_range": 1, "trim_e_range": 2, "trim_o_range": 3, "trim_x_range": 4,
         "thr_high": 5, "thr_low": 6, "tap_high": 7, "timeout": 8}
CAUSE_NAMES = {value: name for name, value in CAUSE.items()}
STATE_NAMES = {value: name for name, value in STATE.items()}

# a flipped bit breaks the PRBS recurrence at n, n + tap and n + order
BREAKS_PER_FLIP = 3

SIGNED_CODES = ("path", "trim_e", "trim_o", "trim_x")
TAU_RESET = 3

# status bus layout, LSB first: the codes and mute, then fail, ready and clk500
PIN_NAMES = CODE_NAMES + ("mute",)
assert tuple(name for name, _ in STATUS_FIELDS[:len(PIN_NAMES)]) == PIN_NAMES
CODE_BITS = sum(width for _, width in STATUS_FIELDS[:len(PIN_NAMES)])
CODE_FIELDS = [(logic_cases.field_offset(STATUS_FIELDS, name), (1 << width) - 1)
               for name, width in STATUS_FIELDS[:len(PIN_NAMES)]]
FAIL_BIT = logic_cases.field_offset(STATUS_FIELDS, "fail")
READY_BIT = logic_cases.field_offset(STATUS_FIELDS, "ready")
CLK500_BIT = logic_cases.field_offset(STATUS_FIELDS, "clk500")
HOST_RDATA_SHIFT = logic_cases.field_offset(DATA_FIELDS, "host_rdata")
GEN_WORD_SHIFT = logic_cases.field_offset(DATA_FIELDS, "gen_word")


class LaneBench:
    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.cycle = 0
        self.status_handle = dut.status_bus
        self.data_handle = dut.data_bus
        self.lane_handle = dut.lane_word
        self.code_word = None
        self.codes = None
        self.ready = False
        self.fail = False
        self.ready_cycle = None
        self.flip_mask = 0
        self.clk500_high = False
        self.clk500_rose = False
        self.clk500_count = 0
        self.words = None
        self.generated = None
        self.constant = None
        self.code_log = None
        self.change_log = None
        self.scanning = False
        self.unknowns = []
        self.scans = 0
        self.control = CONTROL_TRACK
        self.release_cycle = None

    @property
    def time_us(self):
        return self.cycle * CLK2_PS * 1e-6

    # start and reset

    async def start(self):
        dut = self.dut
        dut.rst_drive.value = 0
        dut.lane_word.value = 0
        dut.host_drive.value = 0
        if self.scanning:
            await Timer(260, unit="ps")
            await ReadOnly()
            self.scan("start of reset")
        await self.steps(RESET_CYCLES)
        dut.rst_drive.value = 1
        self.release_cycle = self.cycle

        # the clk500 domain leaves reset a few of its cycles later, and a write before that is lost
        await self.steps(RELEASE_CYCLES)
        identifier = await self.read("id")
        if identifier != IDENTIFIER:
            raise CaseFailure(f"ID reads 0x{identifier:04X}, not 0x{IDENTIFIER:04X}")

    async def pulse_reset(self, cycles=RESET_CYCLES):
        self.dut.rst_drive.value = 0
        await self.steps(cycles)
        self.dut.rst_drive.value = 1

    # one 2 GHz word

    async def step(self):
        """One clk2 cycle: read the outputs left by the last edge, hand the lane's next word on."""
        await RisingEdge(self.dut.clk2)
        if self.scanning:
            self.scan("clk2")
        try:
            status = self.status_handle.value.to_unsigned()
        except ValueError:
            raise CaseFailure(f"unknown code or status output at {self.time_us:.4f} us "
                              f"({self.status_handle.value})") from None

        code_word = status & ((1 << CODE_BITS) - 1)
        if code_word != self.code_word:
            self.code_word = code_word
            codes = tuple(code_word >> shift & mask for shift, mask in CODE_FIELDS)
            count = len(CODE_NAMES)
            if self.change_log is not None and (self.codes is None or codes[:count] != self.codes[:count]):
                self.change_log.append([self.cycle, *codes[:count]])
            self.codes = codes
            self.lane.set_codes(**dict(zip(PIN_NAMES, self.codes)))
        self.fail = bool(status >> FAIL_BIT & 1)
        self.ready = bool(status >> READY_BIT & 1)
        if self.ready and self.ready_cycle is None:
            self.ready_cycle = self.cycle
        high = bool(status >> CLK500_BIT & 1)
        self.clk500_rose = high and not self.clk500_high
        self.clk500_high = high
        if self.clk500_rose:
            self.clk500_count += 1
        if self.clk500_rose and (self.words is not None or self.generated is not None):
            data = self.data()
            if self.words is not None:
                self.words.append(data & 0xFFFFFFFF)
            if self.generated is not None:
                self.generated.append(data >> GEN_WORD_SHIFT & 0xFFFFFFFF)
        if self.code_log is not None:
            self.code_log.append(self.codes)

        # A constant stream replaces the lane's word, and the lane runs on beneath it.
        d, e = self.lane.word()
        value = e << 8 | d if self.constant is None else self.constant
        self.lane_handle.value = value ^ self.flip_mask
        self.cycle += 1

    def data(self):
        try:
            return self.data_handle.value.to_unsigned()
        except ValueError:
            raise CaseFailure(f"unknown word or host_rdata at {self.time_us:.4f} us "
                              f"({self.data_handle.value})") from None

    async def steps(self, count):
        for _ in range(count):
            await self.step()

    async def run_until(self, done, limit_cycle):
        """Step until done() holds or the cycle count reaches limit_cycle; returns done()."""
        while self.cycle < limit_cycle:
            await self.step()
            if done():
                return True
        return done()

    async def clk500_rise(self):
        """Step until a cycle that follows a rising edge of clk500."""
        while True:
            await self.step()
            if self.clk500_rose:
                return

    def pins(self):
        """The codes and mute on the pins, raw, by name."""
        return dict(zip(PIN_NAMES, self.codes))

    async def clk500_edges(self, count):
        """The pins, ready and fail after each of the next count rising edges of clk500."""
        seen = []
        while len(seen) < count:
            await self.clk500_rise()
            seen.append(dict(self.pins(), ready=int(self.ready), fail=int(self.fail)))
        return seen

    # host port

    async def write(self, name, value):
        """Write a register; returns the count of the clk500 edge that took the write, and
        the outputs then read are those that edge left."""
        address = REG[name] if isinstance(name, str) else name
        await self.clk500_rise()
        self.dut.host_drive.value = 1 << 22 | 1 << 21 | address << 16 | value
        await self.clk500_rise()
        self.dut.host_drive.value = 0
        return self.clk500_count

    async def read(self, name):
        address = REG[name] if isinstance(name, str) else name
        await self.clk500_rise()
        self.dut.host_drive.value = 1 << 22 | address << 16
        await self.clk500_rise()
        self.dut.host_drive.value = 0

        # registered on the edge that took the request, and held until the next read
        await self.clk500_rise()
        return self.data() >> HOST_RDATA_SHIFT & 0xFFFF

    # sequencer and checker

    async def configure(self, pattern):
        self.control = CONTROL_TRACK | (CONTROL_PATTERN31 if pattern == 31 else 0)
        await self.write("control", self.control)

    async def status(self):
        value = await self.read("status")
        return {"state": value & 0xF, "ready": value >> 4 & 1, "fail": value >> 5 & 1,
                "signal_lost": value >> 6 & 1, "cause": value >> 8 & 0xF, "fail_state": value >> 12 & 0xF}

    async def wait_state(self, name, limit_cycle):
        """Read STATUS until the sequencer is in the named state; False at FAIL or the limit."""
        while self.cycle < limit_cycle:
            status = await self.status()
            if status["state"] == STATE[name]:
                return True
            if status["fail"]:
                return False
        return False

    async def stop_reason(self):
        """Why bring-up ended without ready, as text."""
        status = await self.status()
        if self.fail:
            cause = CAUSE_NAMES.get(status["cause"], f"unknown {status['cause']}")
            where = STATE_NAMES.get(status["fail_state"], f"unknown {status['fail_state']}")
            return f"FAIL at {self.time_us:.2f} us, cause {cause} in state {where}, codes {self.code_text()}"
        state = STATE_NAMES.get(status["state"], f"unknown {status['state']}")
        return f"not ready at {self.time_us:.2f} us (state {state}), codes {self.code_text()}"

    def code_text(self):
        """The codes on the pins, with path and the trims as signed values."""
        widths = dict(STATUS_FIELDS)
        parts = []
        for name, value in zip(PIN_NAMES, self.codes):
            if name in SIGNED_CODES:
                value = f"{logic_cases.signed_code(value, widths[name]):+d}"
            parts.append(f"{name} {value}")
        return " ".join(parts)

    async def locked(self):
        return bool(await self.read("prbs_status") & 1)

    async def wait_lock(self, tries=16):
        for _ in range(tries):
            if await self.locked():
                return True
        return False

    async def clear_signal_lost(self):
        await self.write("command", COMMAND_CLEAR_LOST)

    async def clear_errors(self):
        await self.write("command", COMMAND_CLEAR)

    async def error_count(self):
        low = await self.read("err_lo")
        high = await self.read("err_hi")
        return high << 16 | low

    async def inject_errors(self, pattern, count=logic_cases.INJECTED_ERRORS,
                            spacing=logic_cases.INJECT_SPACING_CYCLES):
        """Flip bit 3 of d in count words; returns the flips, the checker's count, and the
        recurrence breaks in the words with the breaks that the flips must make."""
        await self.clear_errors()
        self.words = []
        await self.steps(spacing)
        for _ in range(count):
            self.flip_mask = 1 << 3
            await self.step()
            self.flip_mask = 0
            await self.steps(spacing - 1)
        await self.steps(64)
        words, self.words = self.words, None
        seen = await self.error_count()
        broken = logic_cases.recurrence_errors(logic_cases.word_bits(words), pattern)
        return count, seen, (broken, BREAKS_PER_FLIP * count)

    # x and z scan

    def scan(self, where):
        values = logic_cases.split_bus(str(self.status_handle.value), STATUS_FIELDS)
        values.update(logic_cases.split_bus(str(self.data_handle.value), DATA_FIELDS))
        self.scans += 1
        for name, bit in logic_cases.unknown_bits(values):
            if len(self.unknowns) < 8:
                self.unknowns.append(f"{name}[{bit}] at {self.time_us:.4f} us ({where})")

    async def scan_clk500(self):
        while True:
            await RisingEdge(self.dut.clk500)
            await ReadOnly()
            self.scan("clk500")
