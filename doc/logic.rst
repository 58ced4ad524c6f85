.. =============================================================================
.. logic.rst  port logic datasheet
.. =============================================================================

=====================
WADIQ port logic
=====================

1. Design
=========

The port logic (``wadiq_port``, 16 lanes) runs on clk320 with a word strobe
one cycle in four (80 MHz). It serialises 32-bit user words into the bytes
that feed tx_retimer, takes the receive bytes from rx_retimer on rxclk320
through one elastic buffer for the port, aligns them to bits and words, and
drives every lane's analog controls (ref_code, i_code, q_code, edge_sel) and
the two clock-lane references. A microcoded sequencer trains all 16 lanes at
once after reset and then tracks drift in short PRBS-7 bursts between user
words. It asks the far die for each pattern over the sideband, so a die that
leaves reset late only delays training.

The sequencer broadcasts one instruction a cycle to the lane engine, which
holds fourteen 12-bit registers and five flags for every lane and applies
the instruction to all lanes at once. Its ALU clamps a result written to a
code to the code's range. Searches are streaming: a lane keeps its present
code, its last miss and its hit, never a map of codes. Lanes whose flags do
not match an instruction's condition skip it, so lanes in different phases
of a search share one program. A lane that fails a check is flagged with the
step that failed and takes no further part, and the others go on.

Every lane does the same work, so the lanes are held as fields of wide
vectors: the lane engine, the receive path and the transmitter each update
all lanes with a few whole-vector operations in one process, and nothing is
evaluated in a cycle that does not need it. The logic bench, two 16-lane
dies in Icarus Verilog with the model between them, then costs about 120 to
170 us of CPU a clk320 cycle (section 9.2), which every training on the
model depends on. The logic synthesised is the same as with one copy a lane.

2. Ports
========

The ports of ``wadiq_port`` (parameter LANES = 16) are listed below. Lane 0
is in the low bits of every packed array.

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 60

   * - Port
     - Dir
     - Width
     - Function
   * - clk320
     - in
     - 1
     - Die clock, 320 MHz
   * - rst_n
     - in
     - 1
     - Asynchronous assert, released on clk320 (and on rxclk320 for the
       buffer's write side) two edges later
   * - word_strobe
     - out
     - 1
     - High in one clk320 cycle in four from the first cycle after reset
   * - tx_words
     - in
     - 32 x LANES
     - Taken on a strobe where tx_ready is high
   * - tx_ready
     - out
     - 1
     - High in a strobe cycle whose word is a user word
   * - rx_words
     - out
     - 32 x LANES
     - The aligned word, during the strobe cycle
   * - rx_valid
     - out
     - LANES
     - High on user words of lanes that are trained and not failed or
       masked, never on slot control words or bursts
   * - tx_bytes
     - out
     - 8 x LANES
     - To tx_retimer, bit 0 sent first
   * - rxclk320, rx_bytes
     - in
     - 1, 8 x LANES
     - From rx_retimer
   * - ref_codes, i_codes, q_codes, edge_sel
     - out
     - 6, 9, 9, 1 per lane
     - The lanes' analog controls (reset 24, 256, 256, 0)
   * - clock_ref_i, clock_ref_q
     - out
     - 6 each
     - Clock-lane references (reset 24)
   * - sb_req_out, sb_msg_out, sb_ack_in
     - out, out, in
     - 1, 8, 1
     - Sideband requests of this die's receiver
   * - sb_req_in, sb_msg_in, sb_ack_out
     - in, in, out
     - 1, 8, 1
     - Sideband requests to this die's transmitter
   * - psel, penable, pwrite, paddr, pwdata, prdata, pready, pslverr
     - APB
     - 12-bit address, 32-bit data
     - Register block on clk320; pready is always high
   * - trained
     - out
     - 1
     - High once the receiver has aligned its words and entered the slot
       framing, or once every lane has failed
   * - lane_failed
     - out
     - LANES
     - Lanes flagged by a training step or by tracking

3. Data path
============

3.1 Transmit
------------

Each lane sends one byte a cycle, bit 0 first. A user word taken on the
strobe leaves as bytes 0 to 3 in the next four cycles. The source of each
word is decided in the last cycle of the word before, so tx_ready is a
register. The training patterns are the same on every lane (runs, 1010,
1000 marks) except PRBS-7: one generator (x^7 + x^6 + 1, all ones after
reset) feeds lane 0, and lane l sends lane 0's bytes l cycles later, so
neighbours never switch together.

3.2 Elastic buffer
------------------

Four entries for the whole port are written on rxclk320 with a Gray-coded
pointer. The clk320 reader synchronises the pointer with two flops, starts
on the newest entry it sees (two to three cycles old) and then reads one
entry a cycle without further decisions. An entry is overwritten four cycles
after it was written, so about one cycle of phase drift either way is
absorbed. A pointer difference outside zero to two is counted as a slip and
the reader starts again.

3.3 Alignment
-------------

The raw bytes of all lanes pass a common delay of c = 0 to 3 bytes, and each
lane shifts them into a 64-bit window. In the last cycle of a word the word
with a delay of lambda = 0 to 32 bits is taken from each lane's window and
registered, so rx_words is valid in the strobe cycle.

For alignment the far transmitter sends a repeating block {MARKER, 0, 0, 0}
(MARKER = 0x97B75092, unique at every bit offset of the block). The
alignment unit takes every lane's word at a trial shift k = 0 to 7 in every
cycle, eight words a shift, and records each lane's marker arrival 8 t - k
(cycle t, modulo the block) when it first sees it. From the latest arrival
it then sets c and each lane's lambda, one lane a cycle, so that every
marker leaves on the same strobe and the earliest lanes have lambda = 4 or
more. A lane that never saw the marker, or whose lambda would pass 32,
fails at ALIGN. The margins take tracking's jumps (one bit, or three or four
bits where edge_sel changes).

3.4 PRBS-7 checkers
-------------------

Every fourth bit of PRBS-7 is PRBS-7 again, so each sampler's own bits are
checked self-synchronised, whatever the rotation, and an error stays with
its sampler. The searches use these per-sampler flags (measurement ERR). A
sampler that has moved cleanly onto the next bit still reads PRBS-7, so a
window's edges show only through bits decided wrongly there, which can need
rare patterns. On the model's tables the eye at a sampler is nearly a whole
UI, and a sampler then errs over one or two codes only, on a few percent of
its bits there (15 % and 1 % on the two codes of one I edge of lane 1 in the
ramp case at the end of its ramp, model on the fast table).

The searches for one line's own window edges, with the other line held in
its window, therefore use the two measurements below, each of which also
counts the line's ERR flags. Below its window a line reads the bit before
its own, and above it the bit that the other line's next sampler reads.

.. list-table::
   :header-rows: 1
   :widths: 10 48 14 14 14

   * - Name
     - A byte is flagged when
     - Below
     - Inside
     - Above
   * - LOW
     - It breaks x[n] = x[n-6] xor x[n-7] of the whole serial stream (the
       byte and the one before it)
     - every word
     - never
     - every word
   * - HIGH
     - A sampler of the line differs from the other line's next sampler
       (I line bits 0/1, 2/3, 4/5 and 6/7, Q line bits 1/2, 3/4, 5/6 and
       the last byte's bit 7 with bit 0)
     - every word
     - every word
     - never

Both are steps at the edge: the lowest clean code above flagged ones is the
same code as the lowest code above a self-synchronised error zone, but a
search of one word a point can no longer step over it. Neither can be used
while both lines move together, or while one line has jumped a UI and the
other not yet. Deskew therefore searches each line's window on its own with
LOW, the other line held, and the wide searches of a tracking jump keep ERR.

The error counter of each lane runs a locked checker, which predicts each
byte from the last and counts a single wrong bit once; with CONTROL bit 4
cleared it counts the self-synchronised flags instead (three per wrong bit).

4. Training
===========

Training starts by itself after reset. The steps below run in order on all
lanes. Each step's time-out (register, in words) stops while the sideband
waits on the far die. A measurement after a code move of more than one code
settles twice the settle register (24 clk320 cycles at reset) before it
counts, and after a one-code step once. Until edge_sel is trained, a code
can put ph0 where the reset edge_sel hands off on the wrong edge. Every
training window therefore counts bytes that its pattern cannot make (two
transitions in a run byte, two samplers changing within a four-bit period,
three samplers off PRBS), and a lane with more than a quarter of such bytes
toggles edge_sel and the window is measured again, at most twice. A second
retry is needed because a lane can garble first in the retry that another
lane asked for: with one retry, lane 7 of iq_late_lane_slow took a garbled
window as the start of its second flip search when the case ran after
tracking_ramp in one simulation, and failed at CPU with 33 codes per UI.

The steps and their checks are listed below. Word counts are those of the
16-lane smoke training (tests/rtl/smoke.py, a behavioural stand-in lane
with 2 ps code steps), read every 16 words: 8288 words in all. Those of
the logic bench on the model are in section 9.

.. list-table::
   :header-rows: 1
   :widths: 11 14 47 18 10

   * - Step (code)
     - Pattern asked
     - Action
     - Lane fails when
     - Words
   * - REF (1)
     - runs of 64
     - One window at the reset reference (between the levels), where a
       lane whose hand-off garbles takes the other edge_sel. Then, with
       edge_sel held (a reference near a level makes noisy bits that look
       like a hand-off fault, which failed 13 lanes at slow), the highest
       code at which every sampler reads the ones (at least one all-ones
       byte per word over 8 words) and the lowest at which every sampler
       reads the zeros, each by a coarse step of 8 and a binary
       refinement. The reference is set midway. The clock lanes then take
       the rounded mean of the lanes that passed.
     - no zeros code, or a window under 2 codes
     - 288
   * - CPU (2)
     - 1010
     - Two adjacent flips of sampler 0 from code 0 up (steps of 16 and a
       binary refinement). Their distance is the lane's codes per UI.
     - no second flip, or under 64 or over 399 codes
     - 416
   * - DUTY (3, port)
     - 1010
     - For I: sampler 0's flip and sampler 2's flip next to it; their code
       difference is summed over the lanes that found both. clock_ref_i moves
       one code at a time against the sum until the sum changes sign, and
       the two codes around the change are kept with their sums. After each
       move both flips are found again from 12 codes below where they were.
       The same for Q with samplers 1 and 3 and clock_ref_q. Of the four
       pairs of kept codes the one with the least difference of the two
       sums is set, and of those the one with the least larger sum, so that
       the falling pair's I/Q error, which is that difference, stays within
       about half a code step.
     - never (port step)
     - 3760
   * - IQ (4)
     - 1000 at bits 0, 1, 2, 3, 0
     - The bit centre nearest code 256 is found from the flips of the CPU
       step. In each round the lanes whose sampler 0 reads the mark there
       centre I between the two flips of the marked bit, and lanes whose
       mark was found in the previous round centre Q between sampler 1's
       flips on the next bit. A lane whose pair then has its middle more
       than half a UI from code 256 takes the bit centre one UI nearer and
       goes through the five rounds once more, so that deskew need not move
       the pair with a code difference measured a UI away.
     - no mark seen, a flip missing, or \|Q - I\| above the trim limit
     - 1744
   * - DESKEW (5)
     - PRBS-7
     - Each line's own window is searched with LOW (section 3.4), the other
       line held at its I/Q code, each edge from a quarter UI inside that
       code (steps of 4 and two refinements). Where the difference of the
       two windows' middles lies within two codes of the I/Q step's Q - I,
       the mean of the two is taken as Q - I. The window of all four
       samplers is where the two overlap, in I codes. The pair is centred in
       it and moved by whole UIs until its middle is within 17/32 UI of
       code 256 (the I/Q step left it within half a UI, and the slack keeps
       the centring from moving it). edge_sel is then set (section 6) and
       checked on 4 words of PRBS-7. Last, each line finds the left edges
       of its own window below and above its code (section 5), the lower
       one with LOW and the upper one with HIGH (section 3.4), four words a
       point, in steps of 4 with two refinements. The upper search starts
       24 codes above the lower edge and a UI of the CPU step and goes down
       from a clean start or up from a flagged one. Each edge is then
       searched four times more by tracking's own search of one word a
       point (section 5), each from the last, and each line keeps its offset
       between the means of those edges.
     - an edge not found, the two windows apart, or errors with both
       edge_sel values
     - 1936
   * - ALIGN (6)
     - marker blocks, then DATA
     - Word alignment as in section 3.3. The far transmitter then sends
       IDLE at a block start, and the slot framing starts where most lanes
       see it on the strobe.
     - no marker, or lambda out of range, or no IDLE at the framing
     - 128

A lane whose Q arrives 1.5 UI late sees the mark on sampler 1 only with Q
about 0.6 UI or more from I, beyond the 0.25 UI trim limit, so it fails at
IQ. Its alias one clock period away lies 2.5 UI early and outside the search
window.

5. Tracking
===========

After training the far transmitter sends slots of TRACKING words. A slot
starts with a control word, IDLE (~MARKER) or BURST (MARKER). The receiver
asks for a burst over the sideband before each slot. A burst slot carries 64
words of PRBS-7 after its control word and then an IDLE word that checks the
alignment, and user words follow. Because the receiver learns from the
control word in band which slots carry a burst, a sideband delay longer than
a slot only skips a burst and never confuses user words with PRBS. A lane
that misses its control or check word three times in a row fails with step
TRACK.

Bursts alternate between the I line (samplers 0 and 2) and the Q line
(samplers 1 and 3). Each line keeps the two left edges L0 <= X < L1 of its own
error-free window around its code X (a left edge is the lowest clean code
above errors) and its offset O from L0 in 1/256 UI, taken at deskew as
256 (X - L0) / (L1 - L0) rounded up, with L0 and L1 the means of deskew's four
searches of each edge, so that up to 256 codes per UI the centre between those
means is X itself. The UI that holds the line's centre is U = L1 - L0,
measured again in every burst. In a burst the line's two edges are searched
again, L0 with LOW and L1 with HIGH (section 3.4), one word a point: the
estimate is measured, then the code steps one code at a time towards the
change, four codes at most, and the first clean code above flagged ones is
taken (or the last code tried when no change came). The line's code then moves
one code towards L0 + floor(O U / 256). The first point of a search settles 24
clk320 cycles and each step 12, so one edge costs 33 to 117 cycles.

An I edge search whose step meets garbled bytes (three samplers off PRBS)
has stepped into the hand-off's failing span, not onto the data edge. The
lane then keeps the last clean code as that edge and changes its edge_sel
choice for the edge as for a garbled estimate (section 6), so that its next
search looks past the span. Without this rule the I line of a lane in the
ramp case took the end of the failing span, 12 codes inside the data edge,
as its lower edge, and its code sat 6 codes off its window's centre.

A measurement is given up when the burst's words left cannot hold its
settling, its words and 32 cycles more, which puts the code back on its
centre, or changes edge_sel after a check, before user words reach the
samplers (the bench's batches and the elastic buffer delay a code change by
up to 12 cycles). A burst that runs late keeps the edges found so far (each
search updates its edge after every step), puts the code back and still
steps it one code towards the centre between them. The next burst is on the
other line. I bursts run late more often than Q bursts, because the I edges
can take a second measurement for the hand-off, and with the I line always
next after a late burst the Q lines of the ramp case stood still for some
2000 words. The twin (model/tracking.py) does not model late bursts.

The code range must keep both edges of the centre's UI within the searches'
reach. When a kept L0 of either line comes below 6 codes (TRACK_SEARCH_CODES
+ 2), or a kept L1 above 505, both lines jump one UI away from that end,
which needs a range of 2.25 UI and 16 codes (2.44 UI at fast). The jump
takes three bursts (J, the lane's tracking state: 1 marked, +4 for down, +8
and +16 for the I and Q lines' guessed far edges):

1. The normal burst that finds the condition marks the lane.
2. The port's next burst is the marked lanes' jump, whatever its line. That
   burst's line finds its new far edge near L1 + U (up) or L0 - U (down) by
   the wide search: the estimate is measured, then the code steps four codes
   at a time towards the change (down from a clean estimate, up from an
   errored one), four steps at most (JUMP_REACH 16), and two halvings place
   the edge within the four codes of the change (no change in reach keeps
   the estimate). On the I line the search runs on
   the other edge_sel (the point lies 1.5 UI from the code, in the other
   span), which is put back after it. The old far edge becomes the near one,
   and the other line moves its kept edges one UI with the change of UI just
   measured added; its new far edge is a guess. The codes stay where they
   were, inside the windows they had.
3. The port's next burst on the other line first moves both lines' codes to
   their offsets between the new edges, with the byte alignment moved on the
   same word (section 6), and checks the burst's PRBS on all four samplers.
   A lane with errors toggles edge_sel and checks again; one that errs again
   toggles back and checks a third time, and errors there fail it. The
   burst then settles the guess by the same wide search from it; the near
   edge stays and the code steps one code towards the centre.

The codes move one burst after the search because the search and the move
together can take the whole burst: on the extracted tables the ramp case's
jump ended its search 23 words before the burst's end, its check after the
move 1 word before it, and the toggle that the check called for reached the
samplers after the first user words. At the start of the next burst the
move and its check end 43 words before the end, and two more checks would
take about 10 words (12 cycles of settling and one word each).

Lanes without such work skip those bursts, and a burst on a line for which
some lane waits for its guess on the other line is nobody's. A jump that
runs late is given up (J cleared, codes and edges as before it, edge_sel put
back), and the lane is marked again by a later normal burst. A settling
search that runs late keeps the moved codes and the guessed edge. A lane
whose moved codes cannot be checked before user words fails, since the codes
they replaced are gone; the first check starts with 50 of the burst's 64
words left, so only a burst that began far too late does this. The twin's
port_burst is this rule, and tests/rtl test_loop compares the logic with it
burst by burst through a jump.

6. edge_sel
===========

rx_retimer's rule puts edge_sel = 1 for a ph0-to-rxclk320 offset from 550 ps
to 1330 ps. Each edge_sel fails over a span of offsets centred half a clock
period from the other's, and the rule's boundaries lie midway between those
spans. The logic cannot see the offset, so it finds one failing span in
codes and works out the offset's quarter of the clock period from it.

After deskew at code T with window width W, the pair is set to the points
T + j CPU + u for j = -1, 0, 1 and u = -3W/8, -W/8, W/8, 3W/8, in range. The
samplers stay inside their eye there, so only the hand-off can make errors.
The points are measured with edge_sel forced to 0, and where no point fails,
with edge_sel forced to 1. The failing span's centre z gives
r = (z - T) / CPU, and the quarter is base + [r >= -1] + [r >= 0] + [r >= 1]
(base 0 for a span found with edge_sel 0, 2 with edge_sel 1). Quarters 1 and
2 give edge_sel = 1. The in-eye points are at most 0.4 UI apart, so a span
of 0.4 UI or more is always seen. The scheme suggested first, checking each
edge_sel at whole UIs only, misses a failing span narrower than one UI that
falls between two points, and the model's spans are about half a UI.

During tracking the quarter moves down by one when the codes jump one UI up
and up by one when they jump down. Within one edge_sel the quarter is known
only to one either way (deskew may settle either side of a boundary where
both edge_sel values hand off, and a drift from quarter 3 to 0 or from 1 to
2 leaves no trace), so the edge_sel a jump takes is checked on the burst's
PRBS before user words (section 5). The move of the alignment at a jump is
one bit; between quarters 0 and 1 edge_sel changes too and the hand-off then
anchors the byte one clock period (four bits) earlier or later, so that jump
moves the alignment by three bits, and a toggle of edge_sel between quarters
0 and 1 by four (between 2 and 3 by none).

An I edge search moves ph0, the hand-off's anchor, half a UI from the code.
Each edge_sel hands off over a span of about three UI of offset (the rule's
two UI and 200 ps either side, model tables), so the two spans overlap by
about one UI, and on the tt and ff tables by less than one UI of codes: near
a rule boundary one I edge is only measurable on the other edge_sel. Tracking
bursts therefore count garbled bytes too (three samplers off PRBS). Each lane
keeps, for its lower and its upper I edge, whether that edge deviates (is
searched on the other edge_sel):

* at the start of an I edge search the lane takes the other edge_sel when
  that edge deviates, or when the other edge does (a try);
* a garbled estimate starts a deviation (neither edge deviating), ends the
  try (the other deviating) or ends the deviation (this one deviating), and
  is measured again on the edge_sel now set;
* a try that measured its whole search cleanly means both edges work on the
  other edge_sel, which then also holds the code: the lane crosses to it for
  traffic, across the boundary on the side where the first edge deviated
  (down from quarter 1 to 0 or 3 to 2 when the try was the lower edge's, up
  from 2 to 3 or 0 to 1 when the upper's), its delay moved with it, and
  neither edge deviates any more. The quarter it crosses to follows from
  the edge_sel of its own quarter, not from the one the try holds.

A deviation starts only once an edge has crossed into the failing span, and
the code, half a UI inside, stays valid on both edge_sel values until the
try succeeds, because the overlap exceeds half a UI. Q edge searches do not
move ph0 and take no part. The twin has no hand-off faults, so none of this
changes a code it computes; test_loop checks that the stand-in, which hands
off on either edge_sel, sees none of it.

7. Sideband
===========

Each request is a four-phase handshake with bundled data. The requester sets
the message, waits until the acknowledge of the last request has dropped,
raises req a register-given number of cycles later (LIMITS bits 31:24, 32
cycles at reset, which is the largest skew of the message wires against req
that is safe), holds the message until ack and drops req on ack. The
responder synchronises req and the message with two flops each, takes the
message once it has been still for four cycles, raises ack once its
transmitter sends the pattern asked for, and drops ack after req falls. The
code points are listed in the header of the sideband module.

8. Registers
============

The register block is on APB at clk320 with no wait states. A write with
reserved bits set, a field value out of its range, to a read-only register
or to an unmapped address, and a read of an unmapped address, get pslverr
and change nothing. The reset values train the port with no access.

.. list-table::
   :header-rows: 1
   :widths: 12 14 9 14 51

   * - Offset
     - Name
     - Access
     - Reset
     - Fields
   * - 0x000
     - CONTROL
     - RW
     - 0x15
     - [0] enable, [1] restart (write 1), [2] tracking, [3] invert duty
       direction, [4] locked error counting
   * - 0x004
     - STATUS
     - RO
     -
     - [0] trained, [1] sideband wait, [4:2] step, [14:5] program counter,
       [15] elastic buffer running, [23:16] slips, [24] slots synced
   * - 0x008
     - LANE_MASK
     - RW
     - 0
     - [15:0] lanes kept out of training
   * - 0x00C
     - LANE_FAILED
     - RO
     - 0
     - [15:0]
   * - 0x010
     - CLOCK_REF
     - RW
     - 0x1818
     - [5:0] clock_ref_i, [13:8] clock_ref_q; a write overrides
   * - 0x014
     - TIMEOUT0
     - RW
     - 0x20002000
     - [15:0] REF, [31:16] CPU, in words, 1 to 65535
   * - 0x018
     - TIMEOUT1
     - RW
     - 0x20002000
     - [15:0] DUTY, [31:16] IQ
   * - 0x01C
     - TIMEOUT2
     - RW
     - 0x20002000
     - [15:0] DESKEW, [31:16] ALIGN
   * - 0x020
     - TRACKING
     - RW
     - 4096
     - [15:0] slot length in words, 128 to 65535; both dies alike
   * - 0x024
     - LIMITS
     - RW
     - 0x200C0010
     - [5:0] trim limit, 1 to 32 (1/64 UI); [23:16] settle, 8 to 255 clk320
       cycles; [31:24] sideband set-up cycles
   * - 0x100 + 16 n
     - LANE_STATUS
     - RO
     -
     - [0] failed, [3:1] failed step, [4] active, [5] hold, [7:6] hand-off
       quarter, [13:8] word delay lambda in bits
   * - 0x104 + 16 n
     - LANE_CODES
     - RW
     - 0x1006100
     - [8:0] i_code, [17:9] q_code, [23:18] ref_code, [24] edge_sel, [31]
       hold (the lane's codes stay as written)
   * - 0x108 + 16 n
     - LANE_ERRORS
     - RW
     - 0
     - [15:0] PRBS bit errors in check windows, saturating; write 0 to clear
   * - 0x10C + 16 n
     - LANE_WINDOW
     - RO
     -
     - [8:0] codes per UI (CPU step), [17:9] the lowest left window edge
       below the lane's codes (min of the I and Q lines' L0), [26:18] the
       highest above them (max of their L1); valid from deskew on. The
       jump rule compares these two with 6 and 505

9. Verification
===============

9.1 Logic bench
---------------

The logic bench (``benches/logic``, run by ``wadiq/logic_bench.py``) holds
two ports in Icarus Verilog through cocotb. Die A transmits and die B
receives, each on its own reset and clock phases (clk320 of die B 1171 ps
after die A's, rxclk320 of die B 2383 ps and of die A 611 ps after it), and
the sidebands of the two dies are wired to each other. The 16 lanes pass
through the Python model of the channel, rx_amp, the samplers and
rx_retimer (package ``model``) with the parameter table of one corner, eight
byte cycles a call. Die A's lanes send a known sequence of user words, and
the bench compares every word that die B marks valid with it. A case fails
on any miss listed for it, and an error in the bench itself stops the run.
It is run as ``signoff sim signoff/wadiq.toml logic --out FOLDER``, which
prints failures, passed and reset_unknown_outputs.

After every training case the bench checks the lanes flagged (now and at
any time) against the lanes expected, 512 user words on each trained lane
with none lost, repeated or wrong, each trained lane's codes between its
window edges from LANE_WINDOW, the sampling point on the model within 0.10
UI of the middle of the common window and 0.25 UI from either edge,
ph1 - ph0 within 12 ps of one UI, and the clock references inside the
clock lanes' running range with rxclk320 never stopped. The cases are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Case
     - Set-up
     - Checks beyond the common ones
   * - reset_outputs
     - Both dies held in reset for 8 clk320 cycles, then released
     - No output of either die unknown from the first edge in reset to 256
       cycles after release; reset codes 24, 256, 256, 0, 24, 24
   * - registers_out_of_range
     - Typical table, training stopped
     - Each out-of-range, reserved-bit, read-only or unmapped write answers
       pslverr and changes no register or control; a write in range works
   * - train_typical, train_slow, train_fast
     - The three tables, lane skews up to 20 ps
     - The common checks on all 16 lanes
   * - iq_late_lane_slow, iq_late_lane_fast
     - Lane 12 with Q 1.5 UI late; lanes 3 and 4 with Q 15 ps late and
       early and sampler 0's code-0 instant 10 ps before a data edge
     - Lane 12 fails at IQ and the other 15 train (DR-1); lanes 3 and 4 end
       within one code step of quadrature
   * - phase_sweep_fast
     - Fast table, the 16 lanes at 16 clock-to-data phases a sixteenth of a
       UI apart
     - Every phase trains (SR-1)
   * - late_receiver
     - Die B leaves reset 100 us after die A
     - The common checks (SR-4)
   * - reference_failure
     - Lane 5 held low at the transmitter
     - Lane 5 fails at REF; the clocks run from reference code 24 before any
       step, and the clock references take the mean of the 15 lanes that
       passed (DR-6)
   * - tracking_ramp
     - Fast table, lanes skewed over one UI, Q imbalance of 0.2 UI
       alternately early and late, slot length 128 words; supply and
       temperature move towards the slow corner's until a sampling point
       has drifted 0.3 UI, while the highest lane's data is delayed and the
       lowest lane's advanced until each jumps
     - A jump in each direction, user words compared through the whole
       ramp (SR-3, SR-5, DR-3), no lane flagged, quadrature within 12 ps,
       and each lane's ph1 - ph0 error at most two code steps or half the
       error that Q held at its trained code distance from I would give
       (DR-7)

9.2 Results
-----------

The results below are those of the logic bench in the sign-off run of the
CI run of commit b5d1d03 recorded in the README (section 2.5), on the
committed model tables. The bench took 72.8 CPU s in all. Training words
count from die B's reset release to trained.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 8 52

   * - Case
     - Result
     - Training words
     - CPU s
     - Misses
   * - reset_outputs
     - pass
     -
     - 0.2
     -
   * - registers_out_of_range
     - pass
     -
     - 0.1
     -
   * - train_typical
     - pass
     - 5192
     - 4.1
     -
   * - train_slow
     - pass
     - 5220
     - 3.3
     -
   * - train_fast
     - pass
     - 5852
     - 4.0
     -
   * - iq_late_lane_slow
     - pass
     - 5280
     - 3.9
     -
   * - iq_late_lane_fast
     - pass
     - 6200
     - 4.7
     -
   * - phase_sweep_fast
     - pass
     - 6182
     - 5.0
     -
   * - late_receiver
     - pass
     - 5196
     - 9.7
     -
   * - reference_failure
     - pass
     - 5132
     - 4.6
     -
   * - tracking_ramp
     - pass
     - 8054
     - 31.9
     -

train_typical runs at least 5192 words (20768 clk320 cycles) in 4.1 CPU s,
about 197 us a cycle for both dies and the model.

Every case passes. In tracking_ramp the largest ph1 - ph0 error at the end
of the ramp is 3.48 ps (lane 0) against an allowance of 3.95 ps (two code
steps at fast), where Q held at its trained code distance would have been up
to 12.3 ps out.

The error at the end of the ramp is the I/Q error that training leaves plus
what tracking adds. With the training of commit b8526e5 the bench passed the
other ten cases on the tables from the extracted pair (model/tables) and on
the schematic ones (build/tables_schematic), and tracking_ramp missed the DR-7
comparison on lane 8 by 0.14 ps on the first and on lanes 8 and 10 by 1.60 and
2.09 ps on the second. Its lanes left training up to 6.96 ps (3.5 codes) from
quadrature, because deskew moved lanes 0 and 15 a whole UI with the I/Q step's
code difference while the step of a code changes along the line, and the first
bursts then moved each line up to two codes to its offset in 1/64 UI. The
training now differs in four ways:

1. The I/Q step measures a pair again a UI nearer code 256 when its middle
   lies more than half a UI away, so that deskew no longer moves it, and
   deskew's own move takes a slack of 1/32 UI.
2. Q - I is the mean of the marks' value and of the difference of the two
   lines' window middles where the two agree within two codes, since each
   resolves a code on either line with its own rounding.
3. The offsets are held in 1/256 UI and rounded up, so that tracking's first
   centre is the deskewed code; the twin's unit test of the centre now holds
   256ths.
4. The offsets are taken between the means of four of tracking's own searches
   of each edge. A search of four words a point finds an edge up to a code
   higher than tracking's, and one of tracking's searches finds it a code
   either way.

With these the bench (``python -m wadiq.logic_bench``, 58.8 and 54.7 CPU s)
passed all eleven cases on the extracted tables, with 0.47 ps left on the
closest lane, and on the schematic tables missed the DR-7 comparison on lanes
1 and 3 by 1.33 and 0.42 ps. Lanes leave training within 2.23 ps (1.2 codes)
of quadrature on both table sets; the I/Q step's rounding of a code on either
line is what remains. What tracking adds is now the larger part. At the end of
the ramp a line's code sits up to a code from where its offset would put it,
since its edges are found one word a point and its centre is a whole code, and
a share of a window in codes is not the same share in time where a window
reaches the first 64 codes, whose step changes fastest (up to 1.7 ps, on lanes
1, 4 and 15). Together they reach about two codes of I/Q error, the size of
the allowance, so the comparison holds with margin only once tracking's own
scatter is smaller. The case run alone with the model's seeds 2 to 4 missed on
none to three lanes a run, by up to 1.4 ps, where the training of b8526e5
missed on up to four lanes by up to 5.5 ps. Searches of two words a point in
tracking did not change this.

9.3 Other checks
----------------

The unit benches in ``tests/rtl`` run single blocks and the port in Icarus.
The PRBS bench checks the locked and self-synchronised error counts, the
hand-off fault flag and, for LOW and HIGH, that each flags a line reading
the bit before or after its own as section 3.4 says while ERR passes all
three. The loop bench trains two lanes on a behavioural stand-in and follows
the tracking twin (model/tracking.py) burst by burst through a jump. The
smoke bench trains 16 lanes on the stand-in. ``make lint`` runs Verilator
with -Wall and Yosys with read_slang and checks that no latch is inferred.

The looped training of ``wadiq.train`` (die B alone, its transmitter through
the model to its own receiver) was also run with model seeds 2 to 5 on each
of the three earlier tables (those of run build/work/logic/full6), 192 lanes
with other skews, offsets and noise (build/work/logic/seeds). No lane
failed, and training took 4336 to 5332 word cycles.

The planted fault ``fault_deskew_edge`` (tests/faults/deskew_left_edge.patch)
centres the deskewed pair on the left edge of its window. It was applied by
hand to a copy of the tree, the program assembled again and the logic bench
run there on the regenerated tables
(build/work/logic/fault2/build/work/logic/faultrun). It failed 9 of the 11
cases: no lane carried user words after any training,
and tracking_ramp flagged all 16 lanes.

9.4 Training trace
------------------

The figure below shows the codes of lane 7 and the references during one
training on the typical table, from ``python -m wadiq.train --plots
--folder build/work/logic/train_plot`` (die B looped to itself, the same
program and model) on the regenerated tables. It trained in 4720
word cycles and 7.4 CPU s.

.. image:: plots/training_trace.png
   :width: 100%

