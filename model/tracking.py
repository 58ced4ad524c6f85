# =============================================================================
# tracking.py  runtime tracking loop and the supply and temperature ramp
# =============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import centring, clock, retimer
from model.port import DELAY_CODES, UI, WORD_PERIOD

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "wadiq_pkg.sv"


# -----------------------------------------------------------------------------
# Loop constants, read from the logic's package (register reset values)
# -----------------------------------------------------------------------------

def logic_constants(path=PACKAGE):
    """Integer localparams of the logic's package."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: the logic's package is missing")
    found = dict((name, int(value)) for name, value in
                 re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", path.read_text()))
    wanted = ("TRACK_INTERVAL", "TRACK_SEARCH_CODES", "TRACK_STEP_CODES", "UI_FRACTION_BITS", "JUMP_REACH")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"{path}: no localparam {', '.join(missing)}")
    return found


_LOGIC         = logic_constants()
FRACTION       = 1 << _LOGIC["UI_FRACTION_BITS"]     # fractions of a UI are held in these steps
INTERVAL_WORDS = _LOGIC["TRACK_INTERVAL"]            # words between the starts of two bursts
SEARCH_CODES   = _LOGIC["TRACK_SEARCH_CODES"]        # an edge is searched again this far either side
STEP_CODES     = _LOGIC["TRACK_STEP_CODES"]          # largest move of a line per burst
JUMP_REACH     = _LOGIC["JUMP_REACH"]                # codes either side searched for a guessed far edge

# -----------------------------------------------------------------------------
# Ramp
# -----------------------------------------------------------------------------

RAMP_BURSTS    = 2000     # bursts from one end of the ramp to the other
SLOW_END       = (1.14, 125.0)
FAST_END       = (1.26, -40.0)
IMBALANCES_UI  = (0.0, 0.2)
END_SLACK      = 3        # codes inside the deskew window's end
WINDOW_SHARE   = 0.6      # UI of codes kept between a deskewed code and a range end
OPENING_POINTS = 4096     # sampling phases per UI of the samplers' opening


def ramp(start, stop, bursts=RAMP_BURSTS):
    """Supply and temperature at each burst, from start to stop and back."""
    there = np.linspace(0.0, 1.0, bursts + 1)
    share = np.concatenate([there, there[-2::-1]])
    vdd = start[0] + (stop[0] - start[0]) * share
    temp = start[1] + (stop[1] - start[1]) * share
    return vdd, temp


def interval_s():
    return INTERVAL_WORDS * WORD_PERIOD


# -----------------------------------------------------------------------------
# One lane under tracking
# -----------------------------------------------------------------------------

@dataclass
class Lane:
    """Codes of one lane and the edges its tracking keeps. Each line keeps
    the two left window edges around its code (lowest clean codes, low and
    high), so its UI in codes is high - low, and its centre's offset above
    the low edge in 1/256 UI."""
    i_code: int
    q_code: int
    low_i: int = 0
    high_i: int = 0
    offset_i: int = 0
    low_q: int = 0
    high_q: int = 0
    offset_q: int = 0
    edge_sel: int = 0
    jumps_up: int = 0
    jumps_down: int = 0
    lost: list = field(default_factory=list)
    handoff_errors: int = 0
    failed: int = None        # burst at which the lane failed, 0 at deskew
    unsure: list = field(default_factory=lambda: [0, 0])   # per line, +1 or -1: far edge guessed, codes to move
    mark: int = 0             # +1 or -1: the lane jumps in the port's next burst

    def line(self, line):
        """Code, low edge, high edge and offset of line 0 (I) or 1 (Q)."""
        if line == 0:
            return self.i_code, self.low_i, self.high_i, self.offset_i
        return self.q_code, self.low_q, self.high_q, self.offset_q

    def set_line(self, line, code, low, high, offset):
        if line == 0:
            self.i_code, self.low_i, self.high_i, self.offset_i = code, low, high, offset
        else:
            self.q_code, self.low_q, self.high_q, self.offset_q = code, low, high, offset


def window_middle(phase, opening):
    """Middle of the longest open run of a periodic opening over one UI, as
    a phase; half a UI when nothing is open."""
    opened = opening > 0
    if not opened.any():
        return UI / 2
    if opened.all():
        return float(phase[np.argmax(opening)])
    start = int(np.argmin(opened))               # a closed point to unroll from
    rolled = np.roll(opened, -start)
    edges = np.flatnonzero(np.diff(np.concatenate([[0], rolled.astype(int), [0]])))
    runs = edges.reshape(-1, 2)
    first, stop = runs[np.argmax(runs[:, 1] - runs[:, 0])]
    step = phase[1] - phase[0]
    return float(np.mod(phase[0] + (start + (first + stop - 1) / 2) * step, UI))


def centre_code(low, high, offset):
    """low + floor(offset x (high - low) / 256), as shift-and-add truncates."""
    return low + (offset * (high - low)) // FRACTION


class Twin:
    """The runtime tracking loop on the clock model of one table; the
    logic's tracking copies it. Each burst (I and Q in turn) finds again the
    two left window edges around the line's code, the lower one by LOW and
    the upper one by HIGH, four code steps at most each, and moves the code
    one step toward low + offset x UI. When a kept edge comes within the
    search's reach of a code end, both lines' kept edges jump one UI in that
    burst: the burst's line finds its new far edge by ERR, and the other
    line's is its old one moved by its UI and by the change the burst's line
    saw. The codes follow at the start of the next burst. The samplers
    decide by peak distortion at the trained reference, without noise. Late
    bursts, the hand-off during searches and the deskew's codes-per-UI
    search are not modelled: deskew takes the exact edges."""

    def __init__(self, table, front, codes, q_skew_s=0.0, phase_s=0.0):
        self.table = table
        self.front = front
        self.codes = codes
        self.q_skew_s = q_skew_s
        self.phase_s = phase_s
        self.threshold = float(table.ref_dac.levels_v[codes.ref_code])
        self.crossing = centring.crossing_s(front, self.threshold)
        self.all_codes = np.arange(DELAY_CODES)
        self.code_delays = clock.code_delay(table, self.all_codes)
        self._bases = {}

        # the opening repeats every UI of sampling phase, so one UI of it is kept
        self.phase_grid = np.linspace(0.0, UI, OPENING_POINTS, endpoint=False)
        self.opening = centring.sampler_opening(front, self.threshold, self.crossing + self.phase_grid,
                                                self.crossing)
        self.window_middle = window_middle(self.phase_grid, self.opening)

    # sampler phases against the data's edges
    def lateness(self, i_code, q_code, vdd, temp):
        """Each sampler's instant after the data edge before its bit, wrapped
        to one UI, for arrays of codes."""
        at = centring.instants(self.table, self.front, i_code, q_code, self.codes.clock_ref_i,
                               self.codes.clock_ref_q, self.q_skew_s, vdd, temp, self.phase_s)
        return np.mod(at - self.crossing, UI)

    def skew(self, i_code, q_code, vdd, temp):
        """Residual clock-to-data skew of the four samplers: each one's
        instant against the middle of the error-free window, within one UI.
        ISI and crosstalk make the window lopsided about the data edges, so
        its middle, not the edges', is where a sampler belongs."""
        return np.mod(self.lateness(i_code, q_code, vdd, temp) - self.window_middle + UI / 2, UI) - UI / 2

    def line_instants(self, line, codes, vdd, temp):
        """Instants of the line's two samplers (0 and 2 for I, 1 and 3 for
        Q), which depend on that line's code alone."""
        key = (line, vdd, temp)
        if key not in self._bases:
            if len(self._bases) > 64:
                self._bases.clear()
            at_zero = centring.instants(self.table, self.front, 0, 0, self.codes.clock_ref_i,
                                        self.codes.clock_ref_q, self.q_skew_s, vdd, temp, self.phase_s)
            factor, _ = clock.drift_factors(self.table, vdd, temp)
            self._bases[key] = (at_zero[[line, line + 2]], factor)
        base, factor = self._bases[key]
        return base[:, None] + factor * self.code_delays[np.asarray(codes)][None, :]

    def clean(self, line, codes, vdd, temp):
        """True where both of the line's samplers read PRBS without error."""
        codes = np.clip(np.asarray(codes), 0, DELAY_CODES - 1)
        late = np.mod(self.line_instants(line, codes, vdd, temp) - self.crossing, UI)
        opening = np.interp(late, self.phase_grid, self.opening, period=UI)
        return np.all(opening > 0, axis=0)

    def reading(self, line, codes, vdd, temp):
        """Bit that each of the line's two samplers reads at codes, counted
        from its own place in the period, so that samplers in order read the
        same number. A sampler changes bit in the middle of the closed part
        of its opening."""
        codes = np.clip(np.asarray(codes), 0, DELAY_CODES - 1)
        boundary = self.window_middle - UI / 2
        bit = np.floor((self.line_instants(line, codes, vdd, temp) - self.crossing - boundary) / UI)
        return bit.astype(int) - np.array([line, line + 2])[:, None]

    def own_bits(self, lane, line, vdd, temp):
        """Bits the line's samplers read in order with the other line at its
        code: each one the bit of the other line's next sampler (sampler 1
        follows 0, 3 follows 2, 2 follows 1 and 0 of the next period 3)."""
        other = 1 - line
        bits = self.reading(other, [lane.line(other)[0]], vdd, temp)[:, 0]
        return bits if line == 0 else bits[::-1]

    def flagged(self, lane, line, codes, kind, vdd, temp):
        """The logic's measurements of one line, True where a word is
        flagged: ERR where either sampler errs, LOW also where the line
        reads out of order with the other line (below or above its window),
        HIGH also where it does not read the other line's next bits (below
        its upper edge)."""
        codes = np.asarray(codes)
        errored = ~self.clean(line, codes, vdd, temp)
        if kind == "ERR":
            return errored
        wanted = 1 if kind == "HIGH" else 0
        if not hasattr(self, "front"):
            # A twin given by clean() alone (the logic bench's stand-in) has
            # no bit readings, so its windows are counted by their left edges
            # from the one holding the line's code.
            clean = self.clean(line, np.arange(DELAY_CODES), vdd, temp)
            window = np.cumsum(np.concatenate([[0], clean[1:] & ~clean[:-1]]))
            return errored | (window[codes] != window[lane.line(line)[0]] + wanted)
        bits = self.reading(line, codes, vdd, temp)
        own = self.own_bits(lane, line, vdd, temp) + wanted
        return errored | np.any(bits != own[:, None], axis=0)

    def find(self, lane, line, estimate, kind, vdd, temp):
        """Left edge of the line's window near estimate, measured as kind
        (LOW for the lower edge, HIGH for the upper one): the lowest clean
        code above flagged ones. The estimate is measured, then the code
        steps one at a time toward the change, SEARCH_CODES steps at most,
        and the first clean code above the change is taken, or the last code
        tried when no change came. Returns the code, whether the change was
        seen, and whether the search would have left the code range."""
        codes = estimate + np.arange(-SEARCH_CODES - 1, SEARCH_CODES + 1)
        if codes[0] < 0 or codes[-1] >= DELAY_CODES:
            return int(np.clip(estimate, 0, DELAY_CODES - 1)), False, True
        clean = ~self.flagged(lane, line, codes, kind, vdd, temp)
        middle = SEARCH_CODES + 1
        if clean[middle]:
            for step in range(SEARCH_CODES):
                if not clean[middle - step - 1]:
                    return int(codes[middle - step]), True, False
            return int(codes[middle - SEARCH_CODES]), False, False
        for step in range(1, SEARCH_CODES + 1):
            if clean[middle + step]:
                return int(codes[middle + step]), True, False
        return int(codes[middle + SEARCH_CODES]), False, False

    def find_far(self, line, estimate, vdd, temp):
        """The logic's wide search for a far edge whose place may be off by
        several codes: the estimate is measured, then the code steps four
        codes at a time towards the change (down from a clean estimate, up
        from an errored one), JUMP_REACH / 4 steps at most, and two halvings
        place the edge, the lowest clean code above errors, within the four
        codes of the change. No change in reach leaves the estimate. Returns
        the code, whether an edge was found and whether the search would
        have left the code range."""
        steps = JUMP_REACH // 4
        if estimate - 4 * steps - 4 < 0 or estimate + 4 * steps > DELAY_CODES - 1:
            return int(np.clip(estimate, 0, DELAY_CODES - 1)), False, True
        codes = np.arange(estimate - 4 * steps - 4, estimate + 4 * steps + 1)
        clean = dict(zip(codes.tolist(), self.clean(line, codes, vdd, temp).tolist()))
        start = clean[estimate]
        direction = -4 if start else 4
        for step in range(1, steps + 1):
            change = estimate + direction * step
            if clean[change] != start:
                break
        else:
            return int(estimate), False, False
        errored = change if start else change - 4
        if clean[errored + 2]:
            edge = errored + 1 if clean[errored + 1] else errored + 2
        else:
            edge = errored + 3 if clean[errored + 3] else errored + 4
        return int(edge), True, False

    def left_edges(self, line, vdd, temp):
        """Every left window edge of the line over the code range, by ERR."""
        clean = self.clean(line, self.all_codes, vdd, temp)
        return self.all_codes[1:][clean[1:] & ~clean[:-1]]

    def edge(self, lane, line, kind, vdd, temp):
        """The lowest clean code above flagged ones, measured as kind over
        the code range: the line's lower edge by LOW, its upper one by HIGH.
        None when the range holds no such step."""
        clean = ~self.flagged(lane, line, self.all_codes, kind, vdd, temp)
        steps = self.all_codes[1:][clean[1:] & ~clean[:-1]]
        return int(steps[0]) if steps.size else None

    def combined_open(self, lane, vdd, temp):
        """True when the four samplers' common window holds the codes."""
        opening = centring.open_window(self.table, self.front, self.threshold, (lane.i_code, lane.q_code),
                                       self.codes.clock_ref_i, self.codes.clock_ref_q, np.array([0]),
                                       self.q_skew_s, vdd=vdd, temp=temp, phase_s=self.phase_s)
        return bool(opening[0] > 0)

    def start(self, vdd, temp):
        """Deskew at (vdd, temp): the centred codes, each line's two left
        window edges around its code and its offset above the lower one,
        rounded up to the next 1/256 UI as the logic does, so that its
        centre code is the deskewed code."""
        lane = Lane(self.codes.i_code, self.codes.q_code)
        lane.edge_sel = self.rule_edge_sel(lane, vdd, temp)
        if not self.combined_open(lane, vdd, temp):
            lane.failed = 0
            return lane
        for line in (0, 1):
            code = lane.line(line)[0]
            low, high = self.edge(lane, line, "LOW", vdd, temp), self.edge(lane, line, "HIGH", vdd, temp)
            if low is None or high is None or not low <= code < high:
                lane.failed = 0
                return lane
            offset = -(-FRACTION * (code - low) // (high - low))
            lane.set_line(line, code, low, high, offset)
        return lane

    def range_codes_per_ui(self, lane, vdd, temp, line):
        """Distance in codes of the two data edges nearest the line's code."""
        late = np.mod(self.line_instants(line, self.all_codes, vdd, temp)[0] - self.crossing, UI)
        edges = self.all_codes[1:][np.diff(late) < -UI / 2]
        code = lane.line(line)[0]
        if edges.size < 2:
            raise ValueError("tracking: fewer than two data edges in the code range")
        nearest = int(np.argmin(np.abs(edges - code)))
        pair = (nearest, nearest + 1) if nearest + 1 < edges.size else (nearest - 1, nearest)
        return float(edges[pair[1]] - edges[pair[0]])

    def rule_edge_sel(self, lane, vdd, temp):
        phases, rxclk = clock.sampling_phases(self.table, lane.i_code, lane.q_code, self.codes.clock_ref_i,
                                              self.codes.clock_ref_q, self.q_skew_s, vdd, temp)
        return int(retimer.select(self.table, rxclk - phases[0]))

    def burst(self, lane, line, vdd, temp, number):
        """One tracking burst on one line of a lane that is the port's only
        one (port_burst gives the port's rule for several)."""
        port_burst([(self, lane)], line, vdd, temp, number)

    def normal(self, lane, line, vdd, temp, number):
        """Both left edges of the line found again, the code one step
        toward low + offset x UI; a kept edge of either line within the
        search's reach of a code end marks the lane to jump in the port's
        next burst."""
        code, low, high, offset = lane.line(line)
        low, seen_low, outside_low = self.find(lane, line, low, "LOW", vdd, temp)
        high, seen_high, outside_high = self.find(lane, line, high, "HIGH", vdd, temp)
        if outside_low or outside_high:
            lane.failed = number
            return
        if not (seen_low and seen_high):
            lane.lost.append(number)
        target = centre_code(low, high, offset)
        code += int(np.clip(target - code, -STEP_CODES, STEP_CODES))
        lane.set_line(line, code, low, high, offset)

        # the next search of a kept edge must stay inside the code range
        reach = SEARCH_CODES + 2
        if min(lane.low_i, lane.low_q) < reach:
            lane.mark = +1
        elif max(lane.high_i, lane.high_q) > DELAY_CODES - 1 - reach:
            lane.mark = -1

    def settle_guess(self, lane, line, vdd, temp, number):
        """The burst after a jump on the line whose far edge was guessed:
        both codes move one UI to their offsets between the edges the jump
        left (move_codes), then the guessed edge is found by the wide
        search, the near edge kept, and the code steps one toward the
        centre."""
        self.move_codes(lane, vdd, temp)
        code, low, high, offset = lane.line(line)
        direction = lane.unsure[line]
        lane.unsure[line] = 0
        if direction > 0:
            high, _, outside = self.find_far(line, high, vdd, temp)
        else:
            low, _, outside = self.find_far(line, low, vdd, temp)
        if outside:
            lane.failed = number
            return
        target = centre_code(low, high, offset)
        code += int(np.clip(target - code, -STEP_CODES, STEP_CODES))
        lane.set_line(line, code, low, high, offset)

    def jump(self, lane, line, direction, vdd, temp, number):
        """Both lines' kept edges move one UI in a burst of their own: the
        burst's line finds its new far edge by the wide search near its far
        edge plus its UI, and the other line's far edge is its own moved by
        its UI and by the change of UI the burst's line saw, a guess until
        that line's next burst. The codes stay in their windows until that
        burst moves them."""
        lane.mark = 0
        code, low, high, offset = lane.line(line)
        old_ui = high - low
        if direction > 0:
            found, _, outside = self.find_far(line, high + old_ui, vdd, temp)
            change = found - high - old_ui
            low, high = high, found
        else:
            found, _, outside = self.find_far(line, low - old_ui, vdd, temp)
            change = low - found - old_ui
            low, high = found, low
        if outside:
            lane.failed = number
            return
        lane.set_line(line, code, low, high, offset)

        other = 1 - line
        code, low, high, offset = lane.line(other)
        ui = high - low + change
        if direction > 0:
            low, high = high, high + ui
        else:
            low, high = low - ui, low
        lane.set_line(other, code, low, high, offset)
        lane.unsure[other] = direction

        if direction > 0:
            lane.jumps_up += 1
        else:
            lane.jumps_down += 1

    def move_codes(self, lane, vdd, temp):
        """Both codes to their offsets between the edges a jump left, the
        byte rotated one bit on the same word and edge_sel set again by the
        rule."""
        for line in (0, 1):
            _, low, high, offset = lane.line(line)
            lane.set_line(line, code_of(low, high, offset), low, high, offset)
        self.hand_off_after_jump(lane, vdd, temp)

    def hand_off_after_jump(self, lane, vdd, temp):
        """edge_sel by the rule at the new codes, and whether it hands off."""
        lane.edge_sel = self.rule_edge_sel(lane, vdd, temp)
        phases, rxclk = clock.sampling_phases(self.table, lane.i_code, lane.q_code, self.codes.clock_ref_i,
                                              self.codes.clock_ref_q, self.q_skew_s, vdd, temp)
        _, valid = retimer.hand_off(self.table, rxclk - phases[0], lane.edge_sel)
        if not valid:
            lane.handoff_errors += 1


def code_of(low, high, offset):
    """A code at its offset between two edges, held to the code range."""
    return int(np.clip(centre_code(low, high, offset), 0, DELAY_CODES - 1))


def port_burst(pairs, line, vdd, temp, number):
    """One burst of the port on one line, for (twin, lane) pairs: a burst
    is the marked lanes' jump when any lane is marked, else the burst that
    moves the codes and settles the guessed far edges of this line when any
    lane has one, else nobody's when some lane waits for its guess on the
    other line, else a normal burst of every lane (the logic's track_line)."""
    live = [(twin, lane) for twin, lane in pairs if lane.failed is None]
    if any(lane.mark for _, lane in live):
        for twin, lane in live:
            if lane.mark:
                twin.jump(lane, line, lane.mark, vdd, temp, number)
    elif any(lane.unsure[line] for _, lane in live):
        for twin, lane in live:
            if lane.unsure[line]:
                twin.settle_guess(lane, line, vdd, temp, number)
    elif not any(any(lane.unsure) for _, lane in live):
        for twin, lane in live:
            twin.normal(lane, line, vdd, temp, number)


# -----------------------------------------------------------------------------
# Ramp runs
# -----------------------------------------------------------------------------

@dataclass
class RampResult:
    tracked_ps: float          # worst |skew| under tracking
    frozen_ps: float           # worst |skew| with the codes of deskew
    jumps_up: int
    jumps_down: int
    lost_edges: int
    handoff_errors: int
    failed_burst: int          # None, or the burst at which the lane failed
    iq_error_end_ps: float     # sampler 1 less sampler 0 at the end, against one UI
    phase_ps: float            # clock-to-data phase that put deskew near the end
    start_codes: tuple         # I and Q codes from deskew
    trace: dict


def end_phase(table, front, q_skew_s, start, near_end):
    """Clock-to-data phase at which deskew at start puts the pair as near
    that end of the range as deskew ever does: the I code half a UI of codes
    from the middle, where its alias search wraps, unless the error-free
    window of either line would then leave the range."""
    codes = centring.centre(table, front, q_skew_s, *start)
    twin = Twin(table, front, codes, q_skew_s)
    per_ui = twin.range_codes_per_ui(Lane(codes.i_code, codes.q_code), *start, 0)
    middle = (DELAY_CODES - 1) / 2
    apart = codes.q_code - codes.i_code
    if near_end == "low":
        target = max(middle - 0.5 * per_ui + END_SLACK, WINDOW_SHARE * per_ui - min(0, apart))
    else:
        target = min(middle + 0.5 * per_ui - END_SLACK,
                     DELAY_CODES - 1 - WINDOW_SHARE * per_ui - max(0, apart))
    factor, _ = clock.drift_factors(table, *start)
    return float(factor * (twin.code_delays[codes.i_code] - twin.code_delays[int(round(target))]))


def run_ramp(table, front, start, stop, near_end=None, q_skew_s=0.0, bursts=RAMP_BURSTS):
    """Track one lane from deskew at start through the ramp to stop and back,
    with its clock-to-data phase set so that deskew lands near_end of the
    range (low, high or None). Deskew is taken as the model's own centring."""
    phase = 0.0 if near_end is None else end_phase(table, front, q_skew_s, start, near_end)
    codes = centring.centre(table, front, q_skew_s, *start, phase_s=phase)
    twin = Twin(table, front, codes, q_skew_s, phase)
    vdd, temp = ramp(start, stop, bursts)
    lane = twin.start(vdd[0], temp[0])
    frozen = (lane.i_code, lane.q_code)
    frozen_skew = twin.skew(*frozen, vdd[0], temp[0])

    i_codes, q_codes = [], []
    for number, (volts, kelvin) in enumerate(zip(vdd, temp)):
        twin.burst(lane, number % 2, volts, kelvin, number)
        i_codes.append(lane.i_code)
        q_codes.append(lane.q_code)
    i_codes, q_codes = np.array(i_codes), np.array(q_codes)
    tracked = twin.skew(i_codes, q_codes, vdd, temp)
    if lane.failed is not None:
        # a failed lane carries no traffic, so its skew counts as half a UI
        tracked[lane.failed:] = UI / 2

    # frozen codes: the drift since deskew, not wrapped into one UI
    def at(volts, kelvin):
        return centring.instants(table, front, *frozen, codes.clock_ref_i, codes.clock_ref_q, q_skew_s,
                                 volts, kelvin, phase)
    untracked = frozen_skew + at(vdd, temp) - at(vdd[0], temp[0])
    end = tracked[-1]
    return RampResult(float(np.max(np.abs(tracked))) * 1e12, float(np.max(np.abs(untracked))) * 1e12,
                      lane.jumps_up, lane.jumps_down, len(lane.lost), lane.handoff_errors, lane.failed,
                      float(end[1] - end[0]) * 1e12, phase * 1e12, frozen,
                      {"vdd": vdd, "temp": temp, "skew": tracked, "frozen": untracked,
                       "i_code": i_codes, "q_code": q_codes})


def ramps(table, front, imbalances_ui=IMBALANCES_UI, bursts=RAMP_BURSTS):
    """Both ramps that force a jump: from the fast end with the codes near
    the low end of the range, and from the slow end near the high end, each
    for every I/Q imbalance."""
    results = {}
    for imbalance in imbalances_ui:
        for name, start, stop, end in (("fast_first", FAST_END, SLOW_END, "low"),
                                       ("slow_first", SLOW_END, FAST_END, "high")):
            results[(name, imbalance)] = run_ramp(table, front, start, stop, end, imbalance * UI, bursts)
    return results
