# =============================================================================
# link.py  bit-level model of the 16-lane port
# =============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import clock, parameters, retimer, rx
from model.channel import CHANNEL_DECK, lane_responses
from model.port import (BYTE_BITS, DELAY_CODES, LANES, PERIOD, REF_CODES, RESET_CODE, RESET_REF,
                        SAMPLERS, UI)

LANE_SKEW_BOUND = 20e-12
HISTORY_BITS    = 1 << 15    # bits of history per lane before the oldest are dropped
KEPT_BITS       = 1 << 11    # bits kept when the history is moved back
LEAD_BITS       = 256        # silent bits before the first one sent
NOISE_BLOCK     = 4096       # receive calls per block of drawn noise
SUPPORT         = 1e-4       # pulse tails below this share of the peak are dropped
LATENCY_SLACK   = 300e-12    # sampling instants may move this far past the bound
WINDOW_STEP     = 0.5e-12    # grid of the open-window search

_FRONTS = {}
_BYTE_BITS_TABLE = np.unpackbits(np.arange(256, dtype=np.uint8)[:, None], axis=1,
                                 bitorder="little").astype(float)


def front_end(table):
    """Pulses at the sampler input for a table, kept per content of the
    fields they depend on and of the channel deck."""
    key = (CHANNEL_DECK.read_text(), tuple(vars(table.tx).items()), table.pad.capacitance_f,
           table.term.resistance_ohm, tuple(table.rx_amp.poles_hz), table.data_path.pad_to_amp_s)
    if key not in _FRONTS:
        _FRONTS[key] = rx.sampler_input(table, lane_responses(table))
    return _FRONTS[key]


class ClockStopped(RuntimeError):
    """The received I clock has no edges, so rxclk320 does not run."""


@dataclass
class Controls:
    """Analog controls of the port, at their reset values."""
    lanes: int = LANES
    ref_code: np.ndarray = None
    i_code: np.ndarray = None
    q_code: np.ndarray = None
    edge_sel: np.ndarray = None
    clock_ref_i: int = RESET_REF
    clock_ref_q: int = RESET_REF

    def __post_init__(self):
        for name, reset in (("ref_code", RESET_REF), ("i_code", RESET_CODE), ("q_code", RESET_CODE),
                            ("edge_sel", 0)):
            if getattr(self, name) is None:
                setattr(self, name, np.full(self.lanes, reset, dtype=np.int64))


def _control(controls, name):
    if isinstance(controls, dict):
        if name not in controls:
            raise ValueError(f"controls: {name} missing")
        return controls[name]
    if not hasattr(controls, name):
        raise ValueError(f"controls: {name} missing")
    return getattr(controls, name)


def _codes(controls, name, lanes, top):
    values = np.asarray(_control(controls, name))
    if values.shape != (lanes,) or not np.issubdtype(values.dtype, np.integer):
        raise ValueError(f"controls: {name} must be {lanes} integers")
    if values.min() < 0 or values.max() > top:
        raise ValueError(f"controls: {name} outside 0 to {top}")
    return values.astype(np.int64)


def _code(controls, name, top):
    value = _control(controls, name)
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
        raise ValueError(f"controls: {name} must be an integer from 0 to {top}")
    return int(value)


def _per_lane(name, values, lanes, default):
    if values is None:
        return default
    values = np.asarray(values, dtype=float)
    if values.shape != (lanes,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: need {lanes} finite values")
    return values


class Link:
    """Lanes of the port from tx_bytes to rx_bytes, through the channel with
    two neighbours per lane, rx_amp, the four samplers and rx_retimer."""

    def __init__(self, table, lanes=LANES, seed=1, lane_skew_s=None, q_skew_s=None, phase_s=0.0,
                 reference_lane=7, skew_bound_s=None):
        if isinstance(table, (str, Path)):
            table = parameters.load(table)
        if not isinstance(lanes, int) or lanes < 1:
            raise ValueError("lanes must be a positive integer")
        if not 0 <= reference_lane < lanes:
            raise ValueError("reference_lane outside the port")
        self.table = table
        self.lanes = lanes
        self.reference_lane = reference_lane
        self.phase_s = float(phase_s)

        # skews, offsets and noise from one seed
        generator = np.random.default_rng(seed)
        skew = generator.uniform(-LANE_SKEW_BOUND, LANE_SKEW_BOUND, lanes)
        skew[reference_lane] = 0.0
        self.lane_skew_s = _per_lane("lane_skew_s", lane_skew_s, lanes, skew)
        self.q_skew_s = _per_lane("q_skew_s", q_skew_s, lanes, np.zeros(lanes))
        largest = max(LANE_SKEW_BOUND, abs(self.phase_s), float(np.max(np.abs(self.lane_skew_s))))
        self.skew_bound_s = largest if skew_bound_s is None else float(skew_bound_s)
        if not largest <= self.skew_bound_s < 2 * PERIOD:
            raise ValueError("skew_bound_s must cover phase_s and lane_skew_s and stay below two periods")
        self.offsets_v = rx.sampler_offsets(lanes, seed=generator.integers(1 << 31))
        self._noise = np.random.default_rng(generator.integers(1 << 31))
        self._garble = np.random.default_rng(generator.integers(1 << 31))

        # pulses of the lane and of its neighbours at the sampler input
        self.front = front_end(table)
        self.pad_crossing_s = self.front.pad_crossing_s
        self._pulses = np.stack([self.front.pulse, *self.front.neighbours])
        self._time = self.front.time
        peak = np.max(np.abs(self.front.pulse))
        kept = np.flatnonzero(np.any(np.abs(self._pulses) > SUPPORT * peak, axis=0))
        self._support = (self._time[kept[0]], self._time[kept[-1]])
        self._cursors = int(np.ceil((self._support[1] - self._support[0]) / UI)) + 1

        # source lane of each term: the lane itself, then lanes l-1 and l+1;
        # lane `lanes` is a silent row for the missing neighbour at each edge
        own = np.arange(lanes)
        self._sources = np.stack([own, np.where(own > 0, own - 1, lanes),
                                  np.where(own < lanes - 1, own + 1, lanes)])
        self._source_skew = np.append(self.lane_skew_s, 0.0)[self._sources]

        # history of sent bits, one row per serial bit and one column per lane
        self._width = lanes + 1
        self._history = np.zeros((HISTORY_BITS, self._width))
        self._flat = self._history.reshape(-1)
        self._first_row = LEAD_BITS        # row of serial bit 0
        self._steps = np.arange(self._cursors)
        self._block_number = -1
        self._sampler_of_bit = np.arange(BYTE_BITS) % SAMPLERS
        self._half_of_bit = np.arange(BYTE_BITS) // SAMPLERS

        self.vdd = table.corner.vdd
        self.temp = table.corner.temp
        self.sent = 0
        self.received = 0
        self._held = np.zeros((lanes, BYTE_BITS), dtype=bool)
        self._key = None
        self._quick = None
        self._periods = self._latency_periods()

    # -------------------------------------------------------------------------
    # Environment and clocks
    # -------------------------------------------------------------------------

    def set_environment(self, vdd, temp):
        if not (np.isfinite(vdd) and 0.9 <= vdd <= 1.5):
            raise ValueError(f"vdd {vdd!r} outside 0.9 to 1.5 V")
        if not (np.isfinite(temp) and -60 <= temp <= 175):
            raise ValueError(f"temp {temp!r} outside -60 to 175 C")
        self.vdd = float(vdd)
        self.temp = float(temp)

    def clock_running(self, clock_ref_i, clock_ref_q):
        return bool(clock.running(self.table, clock_ref_i) and clock.running(self.table, clock_ref_q))

    def set_skews(self, lane_skew_s=None, phase_s=None):
        """Move the lanes' data skews or the port's clock-to-data phase from
        the next receive on, within the bound given at construction."""
        skew = _per_lane("lane_skew_s", lane_skew_s, self.lanes, self.lane_skew_s)
        phase = self.phase_s if phase_s is None else float(phase_s)
        if not np.isfinite(phase) or max(abs(phase), float(np.max(np.abs(skew)))) > self.skew_bound_s:
            raise ValueError(f"skews beyond skew_bound_s of {self.skew_bound_s * 1e12:.1f} ps")
        self.lane_skew_s = skew
        self.phase_s = phase
        self._source_skew = np.append(self.lane_skew_s, 0.0)[self._sources]
        self._key = None
        self._quick = None

    # -------------------------------------------------------------------------
    # Sampling plan
    # -------------------------------------------------------------------------

    def _latency_periods(self):
        """Whole clock periods between the rxclk320 edge of receive n and the
        edge at 2n periods, chosen once so that receive n needs no bit later
        than the 8n sent before it, over every code and reference."""
        table = self.table
        latest_rxclk = max(clock.sampling_phases(table, 0, 0, ref, ref, vdd=vdd, temp=temp)[1]
                           for ref in range(REF_CODES)
                           for vdd in (1.14, 1.26) for temp in (-40.0, 125.0))
        lower, _ = retimer.window(table, np.array([0, 1]))
        spread = 3 * UI + clock.line_range(table) * 2 + max(0.0, float(np.max(self.q_skew_s)))
        latest = (self.pad_crossing_s + 2 * self.skew_bound_s + float(latest_rxclk) - float(np.min(lower))
                  - PERIOD + spread + table.sampler.aperture_s + LATENCY_SLACK)
        newest_bit = (latest - self._support[0]) / UI
        return -int(np.ceil((newest_bit + 1) / (2 * SAMPLERS)))

    def _plan(self, i_code, q_code, edge_sel, clock_ref_i, clock_ref_q):
        table = self.table
        instants, rxclk = clock.sampling_instants(table, i_code, q_code, clock_ref_i, clock_ref_q,
                                                  self.q_skew_s, self.vdd, self.temp)
        start = self.pad_crossing_s + self.phase_s
        instants = instants + start
        rxclk = rxclk + start
        ph0 = instants[:, 0] - table.sampler.aperture_s
        lag, self.valid = retimer.hand_off(table, rxclk - ph0, edge_sel)
        self._all_valid = bool(self.valid.all())
        self.lag_s = lag

        # sampling instant of each byte bit at receive 0, lanes x 8
        group = (self._periods - 2 + self._half_of_bit) * PERIOD
        at = (rxclk - lag - ph0)[:, None] + group[None, :] + instants[:, self._sampler_of_bit]
        self.instants_s = at

        # cursors of the three sources at those instants
        shift = clock.data_shift(table, self.vdd, self.temp)
        tau = at[None] - shift - self._source_skew[:, :, None]
        self._tau = tau
        newest = np.floor((tau - self._support[0]) / UI).astype(np.int64)
        phase = tau - newest * UI
        arguments = phase[..., None] + self._steps * UI
        cursors = np.empty(arguments.shape)
        for source in range(3):
            cursors[source] = np.interp(arguments[source], self._time, self._pulses[source], 0.0, 0.0)
        # lanes x 8 x (source, cursor), so that each decision is one dot product
        bit = newest[..., None] - self._steps
        self._weights = np.ascontiguousarray(cursors.transpose(1, 2, 0, 3)).reshape(
            self.lanes, BYTE_BITS, -1)
        index = (bit * self._width + self._sources[:, :, None, None]).transpose(1, 2, 0, 3)
        self._index_floor = int(index.min())
        self._index = np.ascontiguousarray(index - self._index_floor).reshape(self.lanes, BYTE_BITS, -1)
        self._batch_index = {}
        self._newest = int(newest.max())
        if self._newest > -1:
            raise ValueError("sampling instants lie beyond the model's fixed latency")

    def _prepare(self, controls):
        arrays = [np.asarray(_control(controls, name))
                  for name in ("ref_code", "i_code", "q_code", "edge_sel")]
        quick = (arrays[0].tobytes(), arrays[1].tobytes(), arrays[2].tobytes(), arrays[3].tobytes(),
                 arrays[0].dtype.char, _control(controls, "clock_ref_i"), _control(controls, "clock_ref_q"),
                 self.vdd, self.temp)
        if quick == self._quick:
            return
        ref = _codes(controls, "ref_code", self.lanes, REF_CODES - 1)
        i_code = _codes(controls, "i_code", self.lanes, DELAY_CODES - 1)
        q_code = _codes(controls, "q_code", self.lanes, DELAY_CODES - 1)
        edge_sel = _codes(controls, "edge_sel", self.lanes, 1)
        ref_i = _code(controls, "clock_ref_i", REF_CODES - 1)
        ref_q = _code(controls, "clock_ref_q", REF_CODES - 1)
        key = (ref.tobytes(), i_code.tobytes(), q_code.tobytes(), edge_sel.tobytes(), ref_i, ref_q,
               self.vdd, self.temp)
        if key != self._key:
            if not clock.running(self.table, ref_i):
                raise ClockStopped(f"clock I reference code {ref_i} lies outside its swing")
            self._plan(i_code, q_code, edge_sel, ref_i, ref_q)
            levels = rx.reference(self.table, ref)[:, None] + self.offsets_v
            self._threshold = levels[:, self._sampler_of_bit]
            self._q_running = bool(clock.running(self.table, ref_q))
            self._key = key
        self._quick = quick

    # -------------------------------------------------------------------------
    # Traffic
    # -------------------------------------------------------------------------

    def send(self, tx_bytes):
        values = np.asarray(tx_bytes)
        if values.shape != (self.lanes,):
            raise ValueError(f"tx_bytes must be {self.lanes} integers")
        self.send_many(values[None, :])

    def send_many(self, tx_bytes):
        """Bytes of several clk320 cycles at once, count x lanes."""
        values = np.asarray(tx_bytes)
        if (values.ndim != 2 or values.shape[1] != self.lanes or values.shape[0] < 1
                or not np.issubdtype(values.dtype, np.integer)):
            raise ValueError(f"tx_bytes must be integers, count x {self.lanes}")
        if values.min() < 0 or values.max() > 255:
            raise ValueError("tx_bytes outside 0 to 255")
        count = values.shape[0]
        if BYTE_BITS * count > HISTORY_BITS - KEPT_BITS - LEAD_BITS:
            raise ValueError("too many bytes in one call")
        row = self._first_row + BYTE_BITS * self.sent
        if row + BYTE_BITS * count > HISTORY_BITS:
            self._move_back()
            row = self._first_row + BYTE_BITS * self.sent
        rows = self._history[row:row + BYTE_BITS * count, :self.lanes].reshape(count, BYTE_BITS, self.lanes)
        rows[...] = _BYTE_BITS_TABLE[values].transpose(0, 2, 1)
        self.sent += count

    def _move_back(self):
        """Drop all but the newest bits, so the history never grows."""
        drop = HISTORY_BITS - KEPT_BITS
        self._history[:KEPT_BITS] = self._history[drop:]
        self._history[KEPT_BITS:] = 0.0
        self._first_row -= drop

    def _lines(self, controls, count):
        """Filtered line voltage at each byte bit's sampling instant for the
        next count receives, count x lanes x 8, without noise."""
        if self.received + count > self.sent:
            raise ValueError("receive() ran ahead of send()")
        self._prepare(controls)
        last = BYTE_BITS * (self.received + count - 1)
        if self._newest + last > BYTE_BITS * self.sent - 1:
            raise ValueError("the sampling point needs bits not yet sent")
        start = (self._first_row + BYTE_BITS * self.received) * self._width + self._index_floor
        if start < 0:
            raise ValueError("send() ran too far ahead of receive()")
        index = self._batch_index.get(count)
        if index is None:
            steps = BYTE_BITS * self._width * np.arange(count)
            index = self._batch_index[count] = steps[:, None, None, None] + self._index
        bits = self._flat[start:].take(index)
        return np.einsum("nlkc,lkc->nlk", bits, self._weights)

    def line_at_samplers(self, controls):
        return self._lines(controls, 1)[0]

    def open_window(self, controls):
        """How far each sampler's instant can move earlier and later before
        it decides some pattern wrong: peak distortion of the lane's own pulse
        and its neighbours' at the sampler's threshold with its fixed offset,
        no noise. Returns early_s and late_s, lanes x 4. A sampler that is
        wrong already gets the nearest open window, so the smaller of the two
        is negative; one with no open window within a UI gets -UI for both."""
        self._prepare(controls)
        tau = self._tau[:, :, :SAMPLERS]
        moves = np.arange(-UI, UI + WINDOW_STEP / 2, WINDOW_STEP)
        here = int(np.argmin(np.abs(moves)))
        reach = self._cursors + 2
        offsets = np.arange(-reach, reach + 1)

        # the bit each sampler reads where it stands: the largest own cursor
        candidates = np.floor((tau[0] - self._support[0]) / UI)[..., None] - np.arange(self._cursors + 1)
        own = np.interp(tau[0][..., None] - candidates * UI, self._time, self._pulses[0], 0.0, 0.0)
        wanted = np.take_along_axis(candidates, np.argmax(own, axis=-1)[..., None], axis=-1)[..., 0]

        low = np.zeros((self.lanes, SAMPLERS, moves.size))
        high = np.zeros_like(low)
        for source in range(3):
            at = (tau[source][..., None, None] + moves[:, None]
                  - (wanted[..., None, None] + offsets) * UI)
            values = np.interp(at, self._time, self._pulses[source], 0.0, 0.0)
            if source == 0:
                main = values[..., reach].copy()
                values[..., reach] = 0.0
                low += main
            low += np.minimum(values, 0.0).sum(axis=-1)
            high += np.maximum(values, 0.0).sum(axis=-1)
        threshold = self._threshold[:, :SAMPLERS, None]
        opening = np.minimum(low - threshold, threshold - high)

        early = np.full((self.lanes, SAMPLERS), -UI)
        late = np.full((self.lanes, SAMPLERS), -UI)
        for lane in range(self.lanes):
            for sampler in range(SAMPLERS):
                margin = opening[lane, sampler]
                opened = np.flatnonzero(margin > 0)
                if not opened.size:
                    continue
                start = here if margin[here] > 0 else int(opened[np.argmin(np.abs(opened - here))])
                closed = np.flatnonzero(margin <= 0)
                before = closed[closed < start]
                after = closed[closed > start]

                def edge(outside, inside):
                    fraction = margin[inside] / (margin[inside] - margin[outside])
                    return moves[inside] + (moves[outside] - moves[inside]) * fraction

                early[lane, sampler] = -(edge(before[-1], before[-1] + 1) if before.size else moves[0])
                late[lane, sampler] = edge(after[0], after[0] - 1) if after.size else moves[-1]
        return early, late

    def _draws(self, count):
        """Noise and garbled bytes of the next count receives. They come in
        fixed blocks per receive number, so batches draw exactly what single
        calls would."""
        number, offset = divmod(self.received, NOISE_BLOCK)
        if number == self._block_number and offset + count <= NOISE_BLOCK:
            return (self._noise_block[offset:offset + count], self._garble_block[offset:offset + count])
        noise, garble = [], []
        position = self.received
        while len(noise) < count:
            number, offset = divmod(position, NOISE_BLOCK)
            if number != self._block_number:
                self._noise_block = (self.table.rx_amp.input_noise_v
                                     * self._noise.standard_normal((NOISE_BLOCK, self.lanes, BYTE_BITS)))
                self._garble_block = self._garble.integers(0, 256, (NOISE_BLOCK, self.lanes), dtype=np.uint8)
                self._block_number = number
            take = min(count - len(noise), NOISE_BLOCK - offset)
            noise.extend(self._noise_block[offset:offset + take])
            garble.extend(self._garble_block[offset:offset + take])
            position += take
        return np.array(noise), np.array(garble)

    def receive_many(self, controls, count):
        """Bytes of count rxclk320 cycles with the same controls, count x lanes,
        exactly as count calls of receive()."""
        if not isinstance(count, (int, np.integer)) or count < 1:
            raise ValueError("count must be a positive integer")
        line = self._lines(controls, count)
        noise, garble = self._draws(count)
        decisions = line + noise > self._threshold
        if not self._q_running:
            # samplers 1 and 3 get no clock and keep their last decision
            decisions[:, :, [1, 5]] = self._held[:, [5]]
            decisions[:, :, [3, 7]] = self._held[:, [7]]
        self._held = decisions[-1]
        result = np.packbits(decisions, axis=2, bitorder="little")[:, :, 0]
        if not self._all_valid:
            result[:, ~self.valid] = garble[:, ~self.valid]
        self.received += count
        return result

    def receive(self, controls):
        return self.receive_many(controls, 1)[0]
