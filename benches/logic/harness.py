# =============================================================================
# harness.py  cocotb harness of the two-die logic bench
# =============================================================================

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, First, RisingEdge, Timer

from model import clock as model_clock
from model.link import ClockStopped, Link
from model.port import UI

# -----------------------------------------------------------------------------
# Bench constants
# -----------------------------------------------------------------------------
LANES        = 16
BATCH        = 8            # byte cycles per call of the model
PERIOD_PS    = 3125         # clk320 and rxclk320
HIGH_PS      = 1563
WORD_CYCLES  = 4
TICK_CLEAR_PS = 200        # least distance of die B's rxclk320 from the tick
WORD_SEED    = 0x03fa615be475825f_9b0046545a8c9e96_9048a33f39f5dc3a_4b38a5a68e7a84d2_630c5b09ffdde052_4a3d391c1852180f_f450609e890f6f48_16fb68039b8b425b
WORD_STEP    = 0x41301459cac816ea_8c15160f794d6908_bda356c3f932e395_f78b9d1d2dfe7221_3c2df864ff2e055e_4ef87c1dba566121_0630377b8acfaeec_29c96baf9a5fae07

# fields of controls_b, low bit first
CONTROL_FIELDS = (("ref_code", 6, LANES), ("i_code", 9, LANES), ("q_code", 9, LANES),
                  ("edge_sel", 1, LANES), ("clock_ref_i", 6, 1), ("clock_ref_q", 6, 1))
CONTROL_BITS = sum(width * count for _, width, count in CONTROL_FIELDS)


class BenchFailure(AssertionError):
    """A bench assertion failed: the logic did something a case forbids."""


# -----------------------------------------------------------------------------
# Vector decoding
# -----------------------------------------------------------------------------

UNKNOWN = set("xXzZuUwW-")


def bits_of(text, width):
    """Bits of a binary string (MSB first) as uint8, bit 0 first. Raises on
    an unknown bit or a wrong width."""
    if len(text) != width:
        raise BenchFailure(f"vector of {len(text)} bits where {width} were expected")
    raw = np.frombuffer(text.encode("ascii"), dtype=np.uint8)
    if np.any((raw != 48) & (raw != 49)):
        raise BenchFailure(f"unknown bits in a vector: {text[:64]}")
    return (raw[::-1] - 48).astype(np.uint8)


def decode_controls(bits):
    """Dictionary of the analog controls from the bits of controls_b."""
    values = {}
    start = 0
    for name, width, count in CONTROL_FIELDS:
        chunk = bits[start:start + width * count].reshape(count, width).astype(np.int64)
        numbers = chunk @ (1 << np.arange(width, dtype=np.int64))
        values[name] = numbers if count > 1 else int(numbers[0])
        start += width * count
    return values


def unknown_outputs(values):
    """Number of outputs whose value holds an X or Z bit. values maps each
    output's name to its binary string."""
    if not values:
        raise ValueError("no outputs to check")
    return sum(1 for text in values.values() if UNKNOWN.intersection(str(text)))


class UserWords:
    """Words that die A's lanes send, in order: each lane is a 32-bit slice
    of a wide Weyl sequence, as the bench wrapper makes them."""

    def __init__(self, lanes=LANES):
        self.lanes = lanes
        self.mask = (1 << (32 * lanes)) - 1
        self.value = WORD_SEED & self.mask
        self.words = np.empty((0, lanes), dtype=np.uint32)

    def upto(self, count):
        """Array of at least count words, count x lanes."""
        if count > len(self.words):
            extra = max(count - len(self.words), 4096)
            block = np.empty((extra, self.lanes), dtype=np.uint32)
            step = WORD_STEP & self.mask
            for k in range(extra):
                block[k] = np.frombuffer(self.value.to_bytes(4 * self.lanes, "little"), dtype="<u4")
                self.value = (self.value + step) & self.mask
            self.words = np.concatenate([self.words, block])
        return self.words


def window_centring(early_s, late_s):
    """Offset of each lane's sampling point from the centre of the window
    common to its samplers, and its distance to the nearer edge, both in UI.
    early_s and late_s are lanes x samplers."""
    early = np.min(early_s, axis=1) / UI
    late = np.min(late_s, axis=1) / UI
    return (late - early) / 2, np.minimum(early, late)


# -----------------------------------------------------------------------------
# User-word streams
# -----------------------------------------------------------------------------

class WordStreams:
    """Compares each lane's received user words with the words sent. The
    first word received after the check starts is looked up among the words
    sent; every later one must be the next word sent."""

    SEARCH = 512     # words back from the newest sent where the first may lie

    def __init__(self, lanes=LANES):
        self.lanes = lanes
        self.source = UserWords(lanes)
        self.next_index = np.full(lanes, -1, dtype=np.int64)
        self.received = np.zeros(lanes, dtype=np.int64)
        self.lost = np.zeros(lanes, dtype=np.int64)
        self.duplicated = np.zeros(lanes, dtype=np.int64)
        self.wrong = np.zeros(lanes, dtype=np.int64)
        self.events = []

    def take(self, lane, word, sent, when):
        """One valid word of a lane; sent is the number of words taken so far
        by the transmitting die."""
        column = self.source.upto(sent + 1)[:sent + 1, lane]
        self.received[lane] += 1
        if self.next_index[lane] < 0:
            start = max(0, sent + 1 - self.SEARCH)
            found = np.flatnonzero(column[start:] == word)
            if found.size == 0:
                self.wrong[lane] += 1
                self._note(lane, when, "first word was never sent")
                return
            self.next_index[lane] = start + found[-1] + 1
            return
        index = self.next_index[lane]
        if index <= sent and column[index] == word:
            self.next_index[lane] = index + 1
            return
        later = np.flatnonzero(column[index:] == word)
        earlier = np.flatnonzero(column[max(0, index - self.SEARCH):index] == word)
        if later.size:
            self.lost[lane] += int(later[0])
            self.next_index[lane] = index + later[0] + 1
            self._note(lane, when, f"{int(later[0])} words lost")
        elif earlier.size:
            self.duplicated[lane] += 1
            self._note(lane, when, "word repeated")
        else:
            self.wrong[lane] += 1
            self.next_index[lane] = index + 1
            self._note(lane, when, f"wrong word {word:#010x}")

    def _note(self, lane, when, text):
        if len(self.events) < 50:
            self.events.append(f"lane {lane} word {when}: {text}")

    def errors(self, lanes):
        lanes = list(lanes)
        return int(self.lost[lanes].sum() + self.duplicated[lanes].sum() + self.wrong[lanes].sum())


# -----------------------------------------------------------------------------
# Scenario
# -----------------------------------------------------------------------------

@dataclass
class Scenario:
    table: str
    seed: int = 1
    q_skew_s: object = None
    lane_skew_s: object = None
    phase_s: float = 0.0
    open_lanes: tuple = ()            # transmit lanes held low, as an open line
    clock_phases_ps: tuple = (1171, 2383, 611)   # clk320_b, rxclk of B and of A, after clk320_a
    receiver_late_ps: int = 0
    skew_bound_s: float = None        # largest skew or phase that a ramp will set
    reset_cycles: int = 16
    loop: bool = False                # die B alone, its transmitter looped to its receiver
    ref_offset_codes: object = None   # per lane, added to the reference the model sees once
                                      # the lane's I code first moves (after reference search)


# -----------------------------------------------------------------------------
# Port: two dies, the model between them
# -----------------------------------------------------------------------------

class Port:

    def __init__(self, dut, scenario):
        self.dut = dut
        self.scenario = scenario
        self.loop = scenario.loop
        if self.loop == _has(dut, "side_a"):
            raise ValueError("the scenario and the built bench disagree on looping die B")
        self.tx_die = "b" if self.loop else "a"
        self.link = Link(scenario.table, lanes=LANES, seed=scenario.seed, lane_skew_s=scenario.lane_skew_s,
                         q_skew_s=scenario.q_skew_s, phase_s=scenario.phase_s, reference_lane=7,
                         skew_bound_s=scenario.skew_bound_s)
        self.table = self.link.table
        self.ticks = 0
        self.controls = None
        self.controls_text = None
        self.status = None
        self.failed_seen = np.zeros(LANES, dtype=bool)
        self.failed_at = {}              # lane to the word time its failed flag rose
        self.stopped_batches = 0
        self.missed_bytes = 0
        self.trace = []
        self.traffic_i_code = np.full(LANES, -1, dtype=np.int64)
        self.traffic_moves = []          # (word time, lane, I code before, after) under traffic
        self.waiters = []
        self.streams = None
        self.words_from = None
        self.failure = None
        self.task = None
        self.released = False
        self.ref_offset = (None if scenario.ref_offset_codes is None
                           else np.asarray(scenario.ref_offset_codes, dtype=np.int64))
        self._reset_i_code = None
        self._offset_on = np.zeros(LANES, dtype=bool)

        self._tx = dut.tx_batch._handle
        self._rx = dut.rx_batch_b._handle
        self._toggle = dut.rx_toggle_b._handle
        self._run = dut.rx_run_b._handle
        self._controls = dut.controls_b._handle
        self._status = dut.status_b._handle
        self._taken = dut.words_taken._handle
        self._logged = dut.rx_logged._handle
        self._log = dut.rx_log._handle
        self._toggle_value = 0
        self._logged_seen = 0
        self._open = list(scenario.open_lanes)

    # -------------------------------------------------------------------------
    # Clocks and resets
    # -------------------------------------------------------------------------

    async def start_clocks(self):
        """Holds both dies in reset, starts the four clocks at their phases
        and the model loop."""
        dut = self.dut
        dut.rst_n_a.value = 0
        dut.rst_n_b.value = 0
        dut.rx_run_b.value = 1
        for prefix in ("a", "b"):
            for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
                getattr(dut, f"{name}_{prefix}").value = 0

        offset_b, offset_rx_b, offset_rx_a = self.scenario.clock_phases_ps
        # the bench writes a batch on the tick, half a transmit clock after its
        # rising edge, so die B's rxclk320 must not rise in the same time step
        tick = (offset_b if self.loop else 0) + HIGH_PS
        if abs((offset_rx_b - tick + PERIOD_PS // 2) % PERIOD_PS - PERIOD_PS // 2) < TICK_CLEAR_PS:
            raise ValueError(f"rxclk320 of die B at {offset_rx_b} ps rises too near the tick")

        clocks = [(offset_b, dut.clk320_b), (offset_rx_b, dut.rxclk_free_b)]
        if not self.loop:
            clocks += [(0, dut.clk320_a), (offset_rx_a, dut.rxclk_free_a)]
        now = 0
        for offset, signal in sorted(clocks, key=lambda item: item[0]):
            if offset > now:
                await Timer(offset - now, unit="ps")
                now = offset
            Clock(signal, PERIOD_PS, period_high=HIGH_PS, unit="ps", impl="gpi").start()
        self.task = cocotb.start_soon(self._model_loop())

    async def release_resets(self):
        """Releases die A, then die B after the scenario's delay."""
        if not self.loop:
            await self.cycles(1, "a")
            self.dut.rst_n_a.value = 1
            self.released = True
            late = self.scenario.receiver_late_ps
            if late:
                await Timer(late, unit="ps")
        await self.cycles(1, "b")
        self.dut.rst_n_b.value = 1
        self.released = True

    async def start(self):
        await self.start_clocks()
        await self.cycles(self.scenario.reset_cycles, self.tx_die)
        await self.release_resets()

    async def cycles(self, count, die="b"):
        edge = RisingEdge(self.dut.clk320_a if die == "a" else self.dut.clk320_b)
        for _ in range(count):
            await edge

    # -------------------------------------------------------------------------
    # Model loop, once per batch of byte cycles
    # -------------------------------------------------------------------------

    async def _model_loop(self):
        tick = RisingEdge(self.dut.tick)
        try:
            while True:
                await tick
                self._step()
                if self.waiters:
                    self._wake()
        except Exception as error:      # noqa: BLE001  handed to the waiting case
            self.dut._log.error("model loop stopped at tick %d: %s: %s", self.ticks, type(error).__name__, error)
            self.failure = error
            for _, _, event in self.waiters:
                event.set()
            self.waiters = []

    def _step(self):
        self.ticks += 1
        text = self._tx.get_signal_val_binstr()
        if not set(text) <= {"0", "1"}:
            # die A's flops may be unknown until the first clock edge in reset
            if self.released:
                raise BenchFailure(f"unknown bits in die A's tx_bytes at tick {self.ticks}")
            text = "".join(bit if bit in "01" else "0" for bit in text)
        sent = np.frombuffer(int(text, 2).to_bytes(BATCH * LANES, "little"), dtype=np.uint8)
        sent = sent.reshape(BATCH, LANES).copy()
        if self._open:
            sent[:, self._open] = 0
        self.link.send_many(sent)

        self._observe()

        # rxclk320 is divided from the received I clock alone
        if not model_clock.running(self.table, self.controls["clock_ref_i"]):
            self._run.set_signal_val_int(0, 0)
            self.stopped_batches += 1
            self.missed_bytes += BATCH
            return
        try:
            if self.missed_bytes:
                # bytes that arrived while rxclk320 stood still are dropped
                self.link.receive_many(self._model_controls, self.missed_bytes)
                self.missed_bytes = 0
            received = self.link.receive_many(self._model_controls, BATCH)
        except ClockStopped:
            self._run.set_signal_val_int(0, 0)
            self.stopped_batches += 1
            self.missed_bytes += BATCH
            return
        value = int.from_bytes(received.tobytes(), "little")
        self._rx.set_signal_val_binstr(0, format(value, f"0{BATCH * LANES * 8}b"))
        self._toggle_value ^= 1
        self._toggle.set_signal_val_int(0, self._toggle_value)
        self._run.set_signal_val_int(0, 1)

        if self.streams is not None:
            self._check_words()

    def offset_reference(self, values):
        """The controls with each lane's reference offset, from the first move
        of its I code on. Reference search leaves I at its reset value, so
        the logic finds its reference undisturbed and calibrates on a
        threshold one or more codes away from it."""
        if self.ref_offset is None:
            return values
        if self._reset_i_code is None:
            self._reset_i_code = np.array(values["i_code"], copy=True)
        self._offset_on |= np.asarray(values["i_code"]) != self._reset_i_code
        shifted = dict(values)
        shifted["ref_code"] = np.clip(np.asarray(values["ref_code"]) + np.where(self._offset_on, self.ref_offset, 0),
                                      0, 63)
        return shifted

    def _observe(self):
        text = self._controls.get_signal_val_binstr()
        if text != self.controls_text:
            values = decode_controls(bits_of(text, CONTROL_BITS))
            self.controls_text = text
            self.controls = values
            self._model_controls = _ModelControls(self.offset_reference(values))
            self.trace.append((self.word_time(), values))
        status = bits_of(self._status.get_signal_val_binstr(), 2 * LANES + 2)
        self.status = {
            "lane_failed": status[:LANES].astype(bool),
            "rx_valid":    status[LANES:2 * LANES].astype(bool),
            "trained":     bool(status[2 * LANES]),
            "tx_ready":    bool(status[2 * LANES + 1]),
        }
        rising = self.status["lane_failed"] & ~self.failed_seen
        for lane in np.flatnonzero(rising):
            self.failed_at[int(lane)] = self.word_time()
        self.failed_seen |= self.status["lane_failed"]

        # I codes under user traffic only, since a tracking burst moves the
        # lines to the window edges and back
        valid = self.status["rx_valid"]
        moved = valid & (self.controls["i_code"] != self.traffic_i_code)
        for lane in np.flatnonzero(moved):
            new = int(self.controls["i_code"][lane])
            self.traffic_moves.append((self.word_time(), int(lane), int(self.traffic_i_code[lane]), new))
            self.traffic_i_code[lane] = new

    def word_time(self):
        """Word cycles of the transmitting die since the bench started."""
        return self.ticks * BATCH / WORD_CYCLES

    # -------------------------------------------------------------------------
    # Waiting, bounded in batches of byte cycles
    # -------------------------------------------------------------------------

    def _wake(self):
        kept = []
        for predicate, deadline, event in self.waiters:
            if predicate(self) or self.ticks >= deadline:
                event.set()
            else:
                kept.append((predicate, deadline, event))
        self.waiters = kept

    async def wait_for(self, predicate, cycles):
        """Wait until predicate(port) holds or cycles byte cycles pass; True
        when it held. A stopped model loop ends the wait at once."""
        self._raise_failure()
        event = Event()
        batches = -(-cycles // BATCH)
        self.waiters.append((predicate, self.ticks + batches, event))
        # the timer only guards against a model loop that stops ticking
        guard = Timer((batches + 4) * BATCH * PERIOD_PS, unit="ps")
        await First(event.wait(), guard)
        self._raise_failure()
        if not event.is_set():
            raise BenchFailure(f"the model loop stopped ticking at tick {self.ticks}")
        return bool(predicate(self))

    async def run(self, cycles):
        await self.wait_for(lambda port: False, cycles)

    def _raise_failure(self):
        if self.failure is not None:
            raise self.failure

    # -------------------------------------------------------------------------
    # User words
    # -------------------------------------------------------------------------

    def start_words(self):
        self.streams = WordStreams()
        self.words_from = self.word_time()
        self._logged_seen = self._logged.get_signal_val_long() & 0xFFFFFFFF

    def stop_words(self):
        streams = self.streams
        self.streams = None
        return streams

    def _check_words(self):
        logged = self._logged.get_signal_val_long() & 0xFFFFFFFF
        new = (logged - self._logged_seen) & 0xFFFFFFFF
        if new == 0:
            return
        if new > 4:
            raise BenchFailure(f"the word log overflowed ({new} strobes in one batch)")
        entry_bits = LANES * 33
        bits = bits_of(self._log.get_signal_val_binstr(), 4 * entry_bits)
        sent = self._taken.get_signal_val_long() & 0xFFFFFFFF
        weights = 1 << np.arange(32, dtype=np.uint64)
        for slot in range(new - 1, -1, -1):
            entry = bits[slot * entry_bits:(slot + 1) * entry_bits]
            words = entry[:LANES * 32].reshape(LANES, 32).astype(np.uint64) @ weights
            valid = entry[LANES * 32:].astype(bool)
            for lane in np.flatnonzero(valid):
                self.streams.take(int(lane), int(words[lane]), sent, self.word_time())
        self._logged_seen = logged

    # -------------------------------------------------------------------------
    # Checks
    # -------------------------------------------------------------------------

    def quadrature_error_s(self, lanes, values):
        """ph1 minus ph0 minus one UI at the given codes, per lane."""
        phases, _ = model_clock.sampling_phases(
            self.table, values["i_code"], values["q_code"], values["clock_ref_i"], values["clock_ref_q"],
            self.link.q_skew_s, self.link.vdd, self.link.temp)
        return (phases[:, 1] - phases[:, 0] - UI)[list(lanes)]

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None


def _has(dut, name):
    try:
        getattr(dut, name)
    except AttributeError:
        return False
    return True


class _ModelControls:
    """Controls in the form the model reads."""

    def __init__(self, values):
        self.ref_code = values["ref_code"]
        self.i_code = values["i_code"]
        self.q_code = values["q_code"]
        self.edge_sel = values["edge_sel"]
        self.clock_ref_i = values["clock_ref_i"]
        self.clock_ref_q = values["clock_ref_q"]


# -----------------------------------------------------------------------------
# APB access, one die
# -----------------------------------------------------------------------------

class Registers:

    def __init__(self, dut, die):
        self.dut = dut
        self.die = die
        self.clock = getattr(dut, f"clk320_{die}")
        self.limit = 64

    def _signal(self, name):
        return getattr(self.dut, f"{name}_{self.die}")

    async def _access(self, address, write, data=0):
        edge = RisingEdge(self.clock)
        await edge
        self._signal("psel").value = 1
        self._signal("penable").value = 0
        self._signal("pwrite").value = int(write)
        self._signal("paddr").value = address
        self._signal("pwdata").value = data
        await edge
        self._signal("penable").value = 1
        for _ in range(self.limit):
            await edge
            if int(self._signal("pready").value):
                break
        else:
            raise BenchFailure(f"no pready from die {self.die} at address {address:#05x}")
        result = int(self._signal("prdata").value), int(self._signal("pslverr").value)
        self._signal("psel").value = 0
        self._signal("penable").value = 0
        self._signal("pwrite").value = 0
        return result

    async def write(self, address, data):
        """Write a register; returns pslverr."""
        return (await self._access(address, True, data))[1]

    async def read(self, address):
        """Read a register; returns (data, pslverr)."""
        return await self._access(address, False)


# -----------------------------------------------------------------------------
# Case bookkeeping
# -----------------------------------------------------------------------------

@dataclass
class CaseRecord:
    name: str
    results: Path
    started: float = field(default_factory=time.process_time)
    details: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)

    def check(self, condition, text):
        """Records a miss without stopping the case."""
        if not condition:
            self.misses.append(text)
        return bool(condition)

    def write(self, status, error=None):
        record = {"case": self.name, "status": status, "cpu_s": round(time.process_time() - self.started, 3),
                  "misses": self.misses, "details": self.details, "figures": self.figures}
        if error is not None:
            record["error"] = error
        self.results.mkdir(parents=True, exist_ok=True)
        path = self.results / f"{self.name}.json"
        path.write_text(json.dumps(record, indent=1, default=_plain) + "\n")


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not serialisable")


async def run_case(name, dut, body, results):
    """Runs body(record) and writes the case's result file. A BenchFailure or
    a miss fails the case; any other exception is an error of the bench."""
    record = CaseRecord(name, Path(results))
    try:
        await body(record)
    except BenchFailure as failure:
        record.misses.append(str(failure))
        record.write("fail")
        raise
    except Exception as error:
        record.write("error", f"{type(error).__name__}: {error}")
        raise
    if record.misses:
        record.write("fail")
        raise BenchFailure("; ".join(record.misses))
    record.write("pass")
