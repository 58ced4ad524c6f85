#!/usr/bin/env python3
# =============================================================================
# microcode.py  training and tracking program of the sequencer
# =============================================================================
"""Assembles the sequencer's program into wadiq_microcode_pkg.sv.

Run as `python3 rtl/microcode.py` from the repository; `--check` exits
non-zero when the committed package differs from the program."""

import re
import sys
from pathlib import Path

# -----------------------------------------------------------------------------
# Encoding (wadiq_pkg.sv)
# -----------------------------------------------------------------------------

OPS = dict(NOP=0, ALU=1, FLAG=2, LANE=3, MEAS=4, REQ=5, WAIT=6, STEP=7, JMP=8, LOOP=9,
           PORT=10, ALIGN=11, DSYNC=12, BREQ=13, BWAIT=14, BEND=15, HALT=16, CALL=17, PARAM=18)
FLAGS = dict(P=0, H=1, F=2, G=3, V=4)
ALU = dict(ADD=0, SUB=1, AVG=2, LT=3, GE=4, BIT=5, STEP=6, MAC=7)
REGS = dict(I=0, Q=1, REF=2, CPU=3, WI=4, WQ=5, A=6, B=7, T=8, S=9, U=10, EQ0=11, EQ1=12, J=13,
            WIDTH=16, LINE=17, EDGE0=18, EDGE1=19, OFFSET=20, OTHER=21, OTHER_EDGE0=22,
            OTHER_EDGE1=23, OTHER_OFFSET=24, ZERO=31)
SOURCES = {"0": 0, "1": 1, "P": 2, "!P": 3, "H": 4, "F": 5, "V": 6, "P^F": 7, "!H": 8, "Z": 9}
LANE_OPS = dict(QSET=0, QINC=1, QDEC=2, QTOG=3, KSET=4, JUP=5, JDOWN=6, PSET=7, GPSEL=8, FAIL=9, KNEXT=10,
                ETOG=11, HSRCH=12)
MEASURES = dict(SAMPLE=0, ERR=1, ONES=2, ZEROS=3, MARK=4, LOW=5, HIGH=6, PARAM=7)
JUMPS = dict(ALWAYS=0, SEARCH=1, NOSEARCH=2, LOOP=3, NPAIR=4, DONE=5,
             NOACT=9, ANY=10, QLINE=11, NFIRST=12, RETURN=13, STEPS=14)
IMM_FROM = dict(step=1, down=2, line=3, sign=4, trim=5, back=8)
PORT_OPS = dict(SUM=0, MEAN=1, DINIT=2, DSTEP=3, FORCE=4, MPOS=5, MNEXT=6, TRAINED=7, DPICK=8)
STEPS = dict(NONE=0, REF=1, CPU=2, DUTY=3, IQ=4, DESKEW=5, ALIGN=6, TRACK=7)
MESSAGES = dict(RUNS=0x10, TOGGLE=0x20, MARK=0x30, PRBS=0x40, ALIGN=0x50, DATA=0x60, BURST=0x70)
FIELDS = (("op", 5), ("care", 5), ("value", 5), ("dst", 5), ("srca", 5), ("srcb", 5),
          ("bimm", 1), ("shift", 3), ("aop", 3), ("imm", 10), ("misc", 4))
ROM_BITS = 10
WORD_BITS = sum(width for _, width in FIELDS)


def package_constant(name):
    """An integer localparam of wadiq_pkg.sv."""
    text = (Path(__file__).with_name("wadiq_pkg.sv")).read_text()
    match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if not match:
        raise ValueError(f"wadiq_pkg.sv: no localparam {name}")
    return int(match.group(1))


TRACK_SEARCH_CODES = package_constant("TRACK_SEARCH_CODES")
CODE_TOP           = package_constant("CODE_MAX")
JUMP_REACH         = package_constant("JUMP_REACH")
FRACTION_BITS      = package_constant("UI_FRACTION_BITS")
DESKEW_STEP        = 4       # coarse step of a line's own edge search at deskew
DESKEW_REACH       = 16      # its steps
WINDOW_STEPS       = 32      # its steps from a quarter UI inside to a window edge
DUTY_BELOW         = 12
DESKEW_SEARCHES    = 4       # tracking searches of each edge that deskew averages


def condition(text):
    """'G & !H' -> (care, value) over the lane flags."""
    care = value = 0
    if text:
        for term in text.replace(" ", "").split("&"):
            negate = term.startswith("!")
            bit = 1 << FLAGS[term.lstrip("!")]
            care |= bit
            value |= 0 if negate else bit
    return care, value


class Program:
    def __init__(self):
        self.words = []
        self.labels = {}
        self.comments = []
        self.counter = 0

    # -- assembly ------------------------------------------------------------
    def emit(self, note, **fields):
        word = dict(op=0, care=0, value=0, dst=0, srca=0, srcb=0, bimm=0, shift=0, aop=0, imm=0, misc=0)
        word.update(fields)
        self.words.append(word)
        self.comments.append(note)

    def label(self, name):
        if name in self.labels:
            raise ValueError(f"label {name} twice")
        self.labels[name] = len(self.words)

    def fresh(self, stem):
        self.counter += 1
        return f"{stem}_{self.counter}"

    def encode(self):
        # the lanes' summary of searching lanes lags a measurement result by
        # a cycle, so no jump on it may follow a measurement directly
        for before, after in zip(self.words, self.words[1:]):
            if (before["op"] == OPS["MEAS"] and after["op"] == OPS["JMP"]
                    and after["misc"] in (JUMPS["SEARCH"], JUMPS["NOSEARCH"], JUMPS["STEPS"])):
                raise ValueError("a jump on searching lanes directly after a measurement")
        lines = []
        for word in self.words:
            if isinstance(word["imm"], str):
                word["imm"] = self.labels[word["imm"]]
            value = 0
            for name, width in FIELDS:
                field = word[name] & ((1 << width) - 1)
                value = (value << width) | field
            lines.append(value)
        if len(lines) > (1 << ROM_BITS):
            raise ValueError("program longer than the ROM")
        return lines

    # -- lane operations -----------------------------------------------------
    def alu(self, aop, dst, a, b=None, imm=None, shift=0, when=""):
        care, value = condition(when)
        if b is None and imm is None:
            b = "ZERO"
        fields = dict(op=OPS["ALU"], aop=ALU[aop], dst=REGS.get(dst, 0), srca=REGS[a], shift=shift,
                      care=care, value=value)
        if isinstance(imm, str):
            fields.update(bimm=1, misc=IMM_FROM[imm])
        elif imm is not None:
            fields.update(bimm=1, imm=imm)
        else:
            fields.update(srcb=REGS[b])
        text = f"{dst} = {a} {aop} {b if imm is None else imm}" + (f" >> {shift}" if shift else "")
        self.emit(text + (f" if {when}" if when else ""), **fields)

    def set(self, dst, value, when=""):
        self.alu("ADD", dst, "ZERO", imm=value, when=when)

    def copy(self, dst, source, shift=0, when=""):
        self.alu("ADD", dst, "ZERO", source, shift=shift, when=when)

    def flag(self, name, source, when=""):
        care, value = condition(when)
        self.emit(f"{name} = {source}" + (f" if {when}" if when else ""), op=OPS["FLAG"],
                  dst=FLAGS[name], misc=SOURCES[str(source)], care=care, value=value)

    def lane(self, operation, imm=0, when=""):
        care, value = condition(when)
        self.emit(f"{operation} {imm}" + (f" if {when}" if when else ""), op=OPS["LANE"],
                  misc=LANE_OPS[operation], imm=imm, care=care, value=value)

    def fail(self, when=""):
        self.lane("FAIL", when=when)

    # -- port operations -----------------------------------------------------
    def measure(self, kind="PARAM", select=0, words=1, long=False, count=False, late=0):
        shift = {1: 0, 2: 1, 4: 2, 8: 3}[words]
        self.emit(f"measure {kind} {select:#x} over {words} words" + (f" or go to {late}" if late else ""),
                  op=OPS["MEAS"], aop=MEASURES[kind], misc=select, shift=shift, bimm=int(long),
                  dst=int(count), imm=late)

    def request(self, message, mark=False):
        self.emit(f"request {message}", op=OPS["REQ"], imm=MESSAGES[message], bimm=int(mark))

    def wait(self, words):
        self.emit(f"wait {words} words", op=OPS["WAIT"], imm=words)

    def step(self, name):
        self.emit(f"step {name}", op=OPS["STEP"], imm=STEPS[name])

    def jump(self, target, condition_name="ALWAYS", when="", bit=0, counter=None):
        if counter is not None:
            bit = counter
        care, value = condition(when)
        self.emit(f"jump {condition_name} {target}", op=OPS["JMP"], misc=JUMPS[condition_name],
                  imm=target, care=care, value=value, dst=bit)

    def loop(self, counter, count):
        misc = {"steps": 1, "refine": 2}.get(count, 0) if isinstance(count, str) else 0
        imm = 0 if isinstance(count, str) else count
        self.emit(f"loop{counter} = {count}", op=OPS["LOOP"], dst=counter, imm=imm, misc=misc)

    def call(self, target):
        self.emit(f"call {target}", op=OPS["CALL"], imm=target)

    def ret(self):
        self.emit("return", op=OPS["JMP"], misc=JUMPS["RETURN"])

    def parameters(self, line, kind, select, words=1, long=False, step=1, up=True, first=True,
                   pair=False, refine=1, steps=1, width="ZERO", q_line=False):
        shift = {1: 0, 2: 1, 4: 2, 8: 3}[words]
        value = (int(first) << 4) | (int(pair) << 3) | (int(up) << 2) | (int(q_line) << 1)
        self.emit(f"parameters {line} {kind} {select:#x} step {step} {'up' if up else 'down'}",
                  op=OPS["PARAM"], dst=REGS[line], srca=REGS[width], aop=MEASURES[kind], misc=select,
                  shift=shift, bimm=int(long), care=step, value=value, srcb=refine, imm=steps)

    def port(self, operation, imm=0, bimm=0, when="", source="ZERO"):
        care, value = condition(when)
        self.emit(f"port {operation} {imm}", op=OPS["PORT"], misc=PORT_OPS[operation], imm=imm,
                  bimm=bimm, care=care, value=value, srca=REGS[source])

    def simple(self, name):
        self.emit(name.lower(), op=OPS[name])


# -----------------------------------------------------------------------------
# Subroutines
# -----------------------------------------------------------------------------

def find(p, line, kind, select, words, step, refine, up=True, first=True, pair=False,
         long=True, steps=64):
    """Lanes with G step `line` from its present code until the measurement
    differs from F (measured at the start when first, else preset by the
    caller). The first differing code in the search direction ends in B;
    lanes that never differ keep H low."""
    p.parameters(line, kind, select, words, long, step, up, first, pair, refine, steps)
    p.call("find")


def find_body(p):
    p.label("find")
    p.flag("H", 0, when="G")
    p.flag("V", 0, when="G")
    p.measure(long=True)
    p.jump("find_preset", "NFIRST")
    p.flag("F", "P", when="G")
    p.label("find_preset")
    p.flag("P", "P^F", when="G")
    p.flag("H", "P", when="G")
    p.alu("ADD", "A", "LINE", imm="back", when="G")
    p.loop(0, "steps")

    p.label("find_coarse")
    p.jump("find_fine", "NOSEARCH")
    p.copy("A", "LINE", when="G & !H & !V")
    p.alu("ADD", "LINE", "LINE", imm="step", when="G & !H & !V")
    p.jump("find_single", "NPAIR")
    p.alu("ADD", "Q", "I", "S", when="G & !H")
    p.label("find_single")
    p.measure()
    p.flag("P", "P^F", when="G & !H")
    p.flag("H", "P", when="G & !H & !V")
    p.jump("find_coarse", "LOOP", counter=0)

    # binary search between the last miss (A) and the hit (B)
    p.label("find_fine")
    p.copy("B", "LINE", when="G & H")
    p.alu("ADD", "A", "A", imm="sign", when="G & H")
    p.loop(1, "refine")
    p.label("find_refine")
    p.alu("ADD", "LINE", "A", imm="down", when="G & H")
    p.alu("AVG", "LINE", "LINE", "B", when="G & H")
    p.jump("find_probe", "NPAIR")
    p.alu("ADD", "Q", "I", "S", when="G & H")
    p.label("find_probe")
    p.measure()
    p.flag("P", "P^F", when="G & H")
    p.copy("B", "LINE", when="G & H & P")
    p.alu("ADD", "A", "LINE", imm="sign", when="G & H & !P")
    p.jump("find_refine", "LOOP", counter=1)
    p.ret()


def edge_body(p, edge, handoff):
    """Left edge of a line's error-free window near the line's present code,
    for lanes with G, into `edge`: the lowest clean code above an errored one.
    The estimate is measured, then the code steps one at a time towards the
    change, as far as the call's steps; a lane that sees no change keeps the
    last code it tried. `edge` follows every step without a change, so that
    a burst running late keeps the search's progress. A step past either end
    of the range sets V. The lower edge is measured as LOW and the upper one
    as HIGH (wadiq_rx.sv), so that each search meets a step at the edge.

    With `handoff` (the I line, whose code moves the hand-off's anchor) the
    search runs on the edge_sel that the lane keeps for that edge, and an
    estimate that comes out garbled (three samplers off PRBS: a hand-off
    fault) changes that choice and is measured again; see doc/logic.rst
    section 6 for the lane's rule."""
    k = 0 if edge == "EDGE0" else 1
    name = f"edge_{'i' if handoff else 'q'}{k}"
    kind = "LOW" if k == 0 else "HIGH"
    mask = 0x5 if handoff else 0xA
    p.label(name)
    p.flag("H", 0, when="G")
    p.flag("V", 0, when="G")
    if handoff:
        p.lane("HSRCH", imm=4 * k + 0, when="G")
    p.measure(kind, mask, long=True, late="track_late")
    if handoff:
        p.flag("H", "Z", when="G")
        p.jump(f"{name}_garbled", "ANY", when="G & H")
    p.label(f"{name}_measured")
    p.flag("H", 0, when="G")
    p.flag("F", "P", when="G")
    p.loop(0, "steps")
    p.label(f"{name}_step")
    p.alu("STEP", "LINE", "LINE", when="G & !H")
    p.measure(kind, mask, late="track_late")
    p.flag("H", "P^F", when="G & !H & !V")
    p.copy(edge, "LINE", when="G & !H")
    p.jump(f"{name}_step", "STEPS", counter=0)
    if handoff:
        # A step into the hand-off's failing span errs like the edge. The
        # lane keeps the last clean code as the edge and changes its choice
        # of edge_sel as for a garbled estimate, so that the next burst
        # searches past the span.
        p.flag("P", "Z", when="G & H & !F")
        p.lane("HSRCH", imm=4 * k + 1, when="G & H & !F & P")
    p.copy(edge, "LINE", when="G & H")
    p.alu("ADD", edge, edge, imm=1, when="G & !F & H")
    if handoff:
        p.lane("HSRCH", imm=4 * k + 2, when="G")
    p.ret()
    if handoff:
        p.label(f"{name}_garbled")
        p.lane("HSRCH", imm=4 * k + 1, when="G & H")
        p.measure(kind, mask, late="track_late")
        p.jump(f"{name}_measured")


def fraction_body(p):
    """B = floor(T x A / 2^F) for T from 0 to 2^F (F = UI_FRACTION_BITS):
    the F low bits of T by halving after each, so that every floor is exact,
    then bit F whole."""
    p.label("fraction")
    p.set("B", 0)
    for bit in range(FRACTION_BITS):
        p.emit(f"B = (B + A if T bit {bit}) / 2", op=OPS["ALU"], aop=ALU["MAC"], dst=REGS["B"],
               srca=REGS["B"], srcb=REGS["A"], imm=bit)
    p.alu("BIT", "", "T", imm=FRACTION_BITS)
    p.alu("ADD", "B", "B", "A", when="P")
    p.ret()


def far_body(p):
    """A left edge near the line's present code (an estimate), for lanes
    with G, found by the wide search: the estimate is measured, then the
    code steps four codes at a time towards the change (down from a clean
    estimate, up from an errored one), JUMP_REACH / 4 steps at most, and two
    halvings place the edge within the four codes of the change: the edge is
    the lowest clean code above errors. B ends on the edge, or on the
    estimate where no change came in reach (those lanes leave G cleared)."""
    p.label("far")
    p.copy("B", "LINE", when="G")
    p.flag("V", 0, when="G")
    p.flag("H", 0, when="G")
    p.measure(long=True, late="track_late")
    p.flag("F", "P", when="G")
    p.loop(0, JUMP_REACH // 4)
    p.label("far_step")
    p.alu("STEP", "LINE", "LINE", imm=4, when="G & !H")
    p.measure(late="track_late")
    p.flag("H", "P^F", when="G & !H & !V")
    p.jump("far_step", "STEPS", counter=0)
    p.flag("G", 0, when="!H")
    p.jump("far_refine", "ANY", when="G")
    p.ret()
    # the edge lies in D + 1 to D + 4, D the errored point of the change
    p.label("far_refine")
    p.alu("ADD", "LINE", "LINE", imm=-4, when="G & F")
    p.alu("ADD", "LINE", "LINE", imm=2, when="G")
    p.measure(late="track_late")
    p.flag("F", "P", when="G")
    p.alu("STEP", "LINE", "LINE", when="G")
    p.measure(late="track_late")
    p.copy("B", "LINE", when="G")
    p.alu("ADD", "B", "B", imm=1, when="G & P")
    p.ret()


def track_body(p):
    """One tracking burst on the call's line. Each line keeps the two left
    edges of its window around its code (EDGE0 below, EDGE1 above) and its
    offset from EDGE0 in 1/2^F UI of their distance. A lane whose edges come
    near a range end is marked in a normal burst (J = 1, +4 down); the port's
    next burst is its jump, which moves the kept edges one UI (the burst's
    line finds its new far edge, the other line's is guessed: J = 8 or 16
    for the I or Q line's guess, +4 down). The next burst on the other line
    moves both codes between the new edges, checks them and settles the
    guess. Lanes without such work skip those bursts. T holds the line's
    code to fall back on if the burst runs late."""
    p.label("track_line")
    p.copy("T", "LINE")
    p.alu("GE", "", "J", imm=1)
    p.jump("track_special", "ANY", when="P")

    # both edges, then one code towards the offset between them
    p.flag("G", 1)
    p.jump("track_q_edges", "QLINE")
    for line in ("i", "q"):
        if line == "q":
            p.label("track_q_edges")
        p.copy("LINE", "EDGE0")
        p.call(f"edge_{line}0")
        p.copy("LINE", "EDGE1")
        p.call(f"edge_{line}1")
        if line == "i":
            p.jump("track_edges_found")
    p.label("track_edges_found")
    p.copy("LINE", "T")
    p.fail(when="V")
    step_to_centre(p, "G")

    # an edge of either line near a range end marks the lane (F up, H down)
    limit = 2 + TRACK_SEARCH_CODES
    p.flag("F", 0)
    p.alu("LT", "", "EDGE0", imm=limit)
    p.flag("F", 1, when="P")
    p.alu("LT", "", "OTHER_EDGE0", imm=limit)
    p.flag("F", 1, when="P")
    p.flag("H", 0)
    p.alu("GE", "", "EDGE1", imm=CODE_TOP + 1 - limit)
    p.flag("H", 1, when="P & !F")
    p.alu("GE", "", "OTHER_EDGE1", imm=CODE_TOP + 1 - limit)
    p.flag("H", 1, when="P & !F")
    p.set("J", 1, when="F")
    p.set("J", 5, when="H")
    p.simple("BEND")
    p.ret()

    # a burst with a jump or a guessed edge is theirs alone; J: 1 marked,
    # 4 down, 8 and 16 the I and Q lines' far edges guessed
    p.label("track_special")
    p.alu("BIT", "", "J", imm=0)
    p.flag("G", "P")
    p.jump("track_jump", "ANY", when="G")
    p.jump("track_special_q", "QLINE")
    p.alu("BIT", "", "J", imm=3)
    p.flag("G", "P")
    p.jump("track_unsure", "ANY", when="G")
    p.jump("track_end")
    p.label("track_special_q")
    p.alu("BIT", "", "J", imm=4)
    p.flag("G", "P")
    p.jump("track_unsure", "ANY", when="G")
    p.jump("track_end")

    # both codes one UI, to their offsets between the edges that the jump
    # left, with the byte rotated on the same word. They move at the start
    # of this burst, which leaves the checks below time to end before user
    # words, whatever the search at the jump took.
    p.label("track_unsure")
    p.flag("V", 0, when="G")
    for line, edge0, edge1, offset in (("LINE", "EDGE0", "EDGE1", "OFFSET"),
                                       ("OTHER", "OTHER_EDGE0", "OTHER_EDGE1", "OTHER_OFFSET")):
        p.alu("SUB", "A", edge1, edge0)
        p.copy("T", offset)
        p.call("fraction")
        p.alu("ADD", line, edge0, "B", when="G")
    p.alu("BIT", "", "J", imm=2, when="G")
    p.lane("JUP", when="G & !P")
    p.lane("JDOWN", when="G & P")
    p.fail(when="G & V")
    p.flag("G", 0, when="V")
    p.copy("T", "LINE")

    # the new codes on the burst's PRBS on all four samplers: a lane with
    # errors takes the other edge_sel and checks again, and one that errs
    # there too goes back and checks a third time (F: not yet clean)
    p.flag("F", 1, when="G")
    p.measure("ERR", 0xF, 1, long=True, count=True, late="track_unchecked")
    p.flag("F", "P", when="G")
    p.lane("QTOG", when="G & F")
    p.jump("track_recheck", "ANY", when="G & F")

    # the guessed far edge of this line, by the wide search; the near edge
    # stays and the code steps towards the centre
    p.label("track_settle")
    p.alu("BIT", "", "J", imm=2)
    p.copy("LINE", "EDGE1", when="G & !P")
    p.copy("LINE", "EDGE0", when="G & P")
    p.call("far")
    p.copy("LINE", "T")
    p.jump("track_unsure_q", "QLINE")
    p.alu("BIT", "", "J", imm=3)
    p.jump("track_unsure_lanes")
    p.label("track_unsure_q")
    p.alu("BIT", "", "J", imm=4)
    p.label("track_unsure_lanes")
    p.flag("G", "P")
    p.fail(when="G & V")
    p.flag("G", 0, when="V")
    p.alu("BIT", "", "J", imm=2, when="G")
    p.copy("EDGE1", "B", when="G & !P")
    p.copy("EDGE0", "B", when="G & P")
    # this line's bit off (-16, and +8 back on the I line); the direction
    # goes with the last guess
    p.alu("ADD", "J", "J", imm=-16, when="G")
    p.alu("ADD", "J", "J", imm="line", when="G")
    p.alu("LT", "", "J", imm=8, when="G")
    p.set("J", 0, when="G & P")
    step_to_centre(p, "G")
    p.simple("BEND")
    p.ret()

    # the other edge_sel, then the first again
    p.label("track_recheck")
    p.measure("ERR", 0xF, 1, count=True, late="track_unchecked")
    p.flag("F", "P", when="G & F")
    p.lane("QTOG", when="G & F")
    p.jump("track_recheck_back", "ANY", when="G & F")
    p.jump("track_settle")
    p.label("track_recheck_back")
    p.measure("ERR", 0xF, 1, count=True, late="track_unchecked")
    p.fail(when="G & F & P")
    p.jump("track_settle")

    # New codes that could not be checked before user words would carry
    # them unchecked, and the codes they replaced are gone, so those lanes
    # fail. The checks start early in the burst, so this takes a burst that
    # began far too late.
    p.label("track_unchecked")
    p.fail(when="G & F")
    p.set("J", 0)
    p.simple("BEND")
    p.ret()

    # the jump: the burst's line finds its new far edge near its far edge
    # plus its UI, by the wide search; its old far edge becomes the near one
    p.label("track_jump")
    p.alu("SUB", "A", "EDGE1", "EDGE0", when="G")
    p.alu("BIT", "", "J", imm=2, when="G")
    p.alu("ADD", "LINE", "EDGE1", "A", when="G & !P")
    p.alu("SUB", "LINE", "EDGE0", "A", when="G & P")
    # the I line's far edge lies 1.5 UI from its code, in the other
    # edge_sel's span: searched with that edge_sel, the alignment kept
    p.jump("track_jump_far", "QLINE")
    p.lane("ETOG", when="G")
    p.label("track_jump_far")
    p.call("far")
    p.copy("LINE", "T")
    p.alu("BIT", "", "J", imm=0)
    p.flag("G", "P")
    p.jump("track_jump_found", "QLINE")
    p.lane("ETOG", when="G")
    p.label("track_jump_found")
    p.fail(when="G & V")
    p.flag("G", 0, when="V")

    # F up, H down; T = change of the UI
    p.alu("BIT", "", "J", imm=2, when="G")
    p.flag("H", "P", when="G")
    p.flag("F", "!P", when="G")
    p.alu("SUB", "T", "B", "EDGE1", when="G & F")
    p.alu("SUB", "T", "EDGE0", "B", when="G & H")
    p.alu("SUB", "T", "T", "A", when="G")
    p.copy("EDGE0", "EDGE1", when="G & F")
    p.copy("EDGE1", "B", when="G & F")
    p.copy("EDGE1", "EDGE0", when="G & H")
    p.copy("EDGE0", "B", when="G & H")

    # the other line moves its kept edges one UI, with that change added;
    # its far edge is a guess until its next burst. The codes stay in the
    # windows they had until that burst moves them.
    p.alu("SUB", "A", "OTHER_EDGE1", "OTHER_EDGE0", when="G")
    p.alu("ADD", "A", "A", "T", when="G")
    p.copy("OTHER_EDGE0", "OTHER_EDGE1", when="G & F")
    p.alu("ADD", "OTHER_EDGE1", "OTHER_EDGE1", "A", when="G & F")
    p.copy("OTHER_EDGE1", "OTHER_EDGE0", when="G & H")
    p.alu("SUB", "OTHER_EDGE0", "OTHER_EDGE0", "A", when="G & H")

    # J: the other line's guess (16 for Q, 8 for I: 8 + the line's 8 or 0), +4 down
    p.set("J", 8, when="G & F")
    p.set("J", 12, when="G & H")
    p.alu("ADD", "J", "J", imm="line", when="G")
    p.label("track_end")
    p.simple("BEND")
    p.ret()


def step_to_centre(p, lanes):
    """The line's code one step towards EDGE0 + OFFSET x (EDGE1 - EDGE0)."""
    p.alu("SUB", "A", "EDGE1", "EDGE0")
    p.copy("T", "OFFSET")
    p.call("fraction")
    p.alu("ADD", "B", "B", "EDGE0")
    p.alu("LT", "", "B", "LINE", when=lanes)
    p.alu("ADD", "LINE", "LINE", imm=-1, when=f"{lanes} & P")
    p.alu("LT", "", "LINE", "B", when=lanes)
    p.alu("ADD", "LINE", "LINE", imm=1, when=f"{lanes} & P")


def range_bound(p, register, upper, base=256, slack=False, when=""):
    """register = base -/+ CPU/2, the lower or upper end of the half UI of
    codes around base, widened by CPU/32 with slack."""
    operation = "ADD" if upper else "SUB"
    p.set(register, base, when=when)
    p.alu(operation, register, register, "CPU", shift=1, when=when)
    if slack:
        p.alu(operation, register, register, "CPU", shift=5, when=when)


def deskew_edges(p, line, mask, edge0, edge1, q_line, saved):
    """The line finds the left edges of its own window below and above its
    code, each the lowest clean code above errors, measured as in tracking
    (LOW below the code, HIGH above it) over four words a point. The lower
    one is searched down from 8 codes inside the combined window's low end
    (2 WI below the code). The upper one is searched from 24 codes above
    the lower one and a UI, down from a clean start and up from an errored
    one, since the codes per UI of the CPU step can be some codes off."""
    p.flag("G", 1)
    p.alu("SUB", line, saved, "WI")
    p.alu("SUB", line, line, "WI")
    p.alu("ADD", line, line, imm=8)
    find(p, line, "LOW", mask, 4, DESKEW_STEP, 2, up=False, long=False, steps=DESKEW_REACH)
    p.fail(when="!H")
    p.fail(when="F")
    p.alu("ADD", edge0, "B", imm=1)

    p.flag("G", 1)
    p.alu("ADD", line, edge0, "CPU")
    p.alu("ADD", line, line, imm=24)
    p.measure("HIGH", mask, 4, long=True)
    p.flag("F", "P")
    p.flag("G", "!P")
    find(p, line, "HIGH", mask, 4, DESKEW_STEP, 2, up=False, first=False, long=False, steps=DESKEW_REACH)
    p.fail(when="G & !H")
    p.alu("ADD", edge1, "B", imm=1, when="G & H")
    p.flag("G", "F")
    find(p, line, "HIGH", mask, 4, DESKEW_STEP, 2, up=True, first=False, long=False, steps=DESKEW_REACH)
    p.fail(when="G & !H")
    p.copy(edge1, "B", when="G & H")
    p.copy(line, saved)
    p.fail(when="V")


def offset_body(p):
    """T = ceil(2^F B / A) for 0 <= B < A < 2048: F quotient bits of B / A
    by restoring division, and one more where a remainder is left, so that
    T A / 2^F lies from B to A / 2^F above it. Each step compares B with
    A - B (J) rather than doubling B first, which would overflow a field
    for A above 1023."""
    p.label("offset")
    p.set("T", 0)
    p.loop(1, FRACTION_BITS)
    p.label("offset_bit")
    p.alu("SUB", "J", "A", "B")
    p.alu("ADD", "T", "T", "T")
    p.alu("GE", "", "B", "J")
    p.alu("SUB", "B", "B", "J", when="P")
    p.alu("ADD", "T", "T", imm=1, when="P")
    p.alu("ADD", "B", "B", "B", when="!P")
    p.jump("offset_bit", "LOOP", counter=1)
    p.alu("LT", "", "ZERO", "B")
    p.alu("ADD", "T", "T", imm=1, when="P")
    p.ret()


def deskew_offset_body(p):
    """The call's line's offset in 1/2^F UI from the mean of its lower edges
    (J holds their sum) towards the mean of its upper ones (A), rounded up:
    the centre that tracking then takes between those means is the line's
    code, up to 2^F codes per UI."""
    p.label("deskew_offset")
    p.copy("B", "LINE")
    for _ in range(DESKEW_SEARCHES.bit_length() - 1):
        p.alu("ADD", "B", "B", "B")
    p.alu("SUB", "B", "B", "J")
    p.alu("SUB", "A", "A", "J")
    p.alu("LT", "", "B", imm=0)
    p.fail(when="P")
    p.alu("GE", "", "B", "A")
    p.fail(when="P")
    p.call("offset")
    p.copy("OFFSET", "T")
    p.ret()


# -----------------------------------------------------------------------------
# Program
# -----------------------------------------------------------------------------

def program():
    p = Program()

    # =========================================================================
    # Reference search
    # =========================================================================
    p.label("start")
    p.step("REF")
    p.request("RUNS")
    p.wait(4)

    # a lane whose hand-off garbles at the reset reference, which lies
    # between the levels, takes the other edge_sel there; the searches then
    # hold edge_sel (FORCE 1), since a reference near a level makes noisy
    # bits that look like a hand-off fault
    p.measure("ONES", 0, 8, long=True)
    p.port("FORCE", 1)

    # highest code at which every sampler reads the ones
    p.flag("G", 1)
    p.set("REF", 0)
    p.flag("F", 1)
    find(p, "REF", "ONES", 0, 8, 8, 3, first=False, long=True, steps=8)
    p.set("B", 64, when="!H")
    p.alu("ADD", "S", "B", imm=-1)

    # lowest code at which every sampler reads the zeros
    p.set("REF", 0)
    p.flag("F", 0)
    find(p, "REF", "ZEROS", 0, 8, 8, 3, first=False, long=True, steps=8)
    p.fail(when="!H")
    p.alu("ADD", "A", "B", imm=2)
    p.alu("LT", "", "S", "A")
    p.fail(when="P")
    p.alu("AVG", "REF", "S", "B")

    p.port("FORCE", 0)

    # clock lanes take the mean of the lanes that passed
    p.port("SUM", source="REF")
    p.port("MEAN")
    p.jump("all_failed", "NOACT")

    # =========================================================================
    # Codes per UI, two adjacent flips of sampler 0 on 1010
    # =========================================================================
    p.step("CPU")
    p.request("TOGGLE")
    p.wait(4)
    p.flag("G", 1)
    p.set("I", 0)
    find(p, "I", "SAMPLE", 0, 2, 16, 4, steps=40)
    p.fail(when="!H")
    p.copy("T", "B")
    p.alu("ADD", "I", "T", imm=32)
    find(p, "I", "SAMPLE", 0, 2, 16, 4, steps=40)
    p.fail(when="!H")
    p.alu("SUB", "CPU", "B", "T")
    p.alu("LT", "", "CPU", imm=64)
    p.fail(when="P")
    p.alu("GE", "", "CPU", imm=400)
    p.fail(when="P")
    p.copy("WI", "T")
    p.jump("all_failed", "NOACT")

    # =========================================================================
    # Duty trim of the clock lanes, sampler 2 two UI after sampler 0
    # =========================================================================
    p.step("DUTY")
    for clock, line, first, second, bimm in (("i", "I", 0, 2, 0), ("q", "Q", 1, 3, 1)):
        again = f"duty_{clock}"
        next_clock = f"duty_{clock}_done"
        p.port("DINIT")

        # both flips from a quarter UI below the CPU step's one: T first, S second
        p.flag("G", 1)
        p.alu("SUB", line, "WI", "CPU", shift=2)
        find(p, line, "SAMPLE", first, 2, 8, 3, steps=16)
        p.flag("G", "H")
        p.copy("T", "B")
        p.alu("SUB", line, "T", "CPU", shift=2, when="G")
        find(p, line, "SAMPLE", second, 2, 8, 3, steps=16)
        p.flag("G", "H", when="G")
        p.copy("S", "B")

        # one reference code a time; each flip is then found again from a
        # few codes below where it was
        p.label(again)
        p.alu("SUB", "B", "T", "S")
        p.port("SUM", source="B", when="G")
        p.port("DSTEP", bimm=bimm)
        p.jump(next_clock, "DONE")
        for flip, sampler in (("T", first), ("S", second)):
            p.alu("ADD", line, flip, imm=-DUTY_BELOW, when="G")
            find(p, line, "SAMPLE", sampler, 2, 2, 1, long=False, steps=DUTY_BELOW)
            p.flag("G", "H", when="G")
            p.copy(flip, "B", when="G")
        p.jump(again)
        p.label(next_clock)
        if line == "I":
            p.copy("WI", "T", when="G")
    p.port("DPICK")

    # =========================================================================
    # I/Q calibration on 1000 marks
    # =========================================================================
    p.step("IQ")

    # trim limit in codes (into U), then the bit centre nearest the middle of
    # the range
    p.flag("G", 1)
    p.set("T", "trim")
    for _ in range(FRACTION_BITS - 6):
        p.alu("ADD", "T", "T", "T")
    p.copy("A", "CPU")
    p.call("fraction")
    p.copy("U", "B")
    p.alu("ADD", "T", "WI", "CPU", shift=1)
    for _ in range(2):
        range_bound(p, "S", upper=False)
        p.alu("LT", "", "T", "S")
        p.alu("ADD", "T", "T", "CPU", when="P")
    for _ in range(2):
        range_bound(p, "S", upper=True, base=257)
        p.alu("GE", "", "T", "S")
        p.alu("SUB", "T", "T", "CPU", when="P")
    p.copy("WI", "U")
    p.set("WQ", 0)

    # rounds at marks 0 1 2 3 0: find sampler 0's bit and centre I on it,
    # then centre Q on the next bit one round later (WQ counts the stages,
    # J the passes)
    p.set("J", 0)
    p.label("iq_pass")
    p.port("MPOS", 0)
    p.loop(2, 5)
    p.label("iq_round")
    p.request("MARK", mark=True)
    p.wait(4)

    # lanes whose sampler 0 sees the mark
    p.alu("LT", "", "WQ", imm=1)
    p.flag("G", "P")
    p.copy("I", "T", when="G")
    p.measure("SAMPLE", 0, 2, long=True)
    p.flag("G", "P", when="G")
    p.set("WQ", 1, when="G")
    p.lane("PSET", when="G")

    # sampler 0 centred between the flips of its bit
    p.alu("GE", "", "WQ", imm=1)
    p.flag("G", "P")
    p.alu("LT", "", "WQ", imm=2)
    p.flag("G", "P", when="G")
    p.alu("SUB", "I", "T", "CPU", shift=1, when="G")
    p.alu("ADD", "I", "I", imm=-24, when="G")
    p.flag("F", 0, when="G")
    find(p, "I", "SAMPLE", 0, 2, 8, 3, first=False, steps=8)
    p.fail(when="G & !H")
    p.copy("S", "B", when="G")
    p.alu("ADD", "I", "S", "CPU", when="G")
    p.alu("ADD", "I", "I", imm=-32, when="G")
    p.flag("F", 1, when="G")
    find(p, "I", "SAMPLE", 0, 2, 8, 3, first=False, steps=12)
    p.fail(when="G & !H")
    p.alu("ADD", "B", "B", imm=-1, when="G")
    p.alu("AVG", "I", "S", "B", when="G")
    p.set("WQ", 2, when="G")

    # sampler 1 on the bit after sampler 0's, within the trim limit
    p.lane("GPSEL", 1)
    p.alu("LT", "", "WQ", imm=2)
    p.flag("G", 0, when="P")
    p.alu("GE", "", "WQ", imm=3)
    p.flag("G", 0, when="P")
    p.alu("SUB", "Q", "I", "CPU", shift=1, when="G")
    p.alu("SUB", "Q", "Q", "WI", when="G")
    p.alu("ADD", "Q", "Q", imm=-8, when="G")
    p.flag("F", 0, when="G")
    find(p, "Q", "SAMPLE", 1, 2, 8, 3, first=False, steps=24)
    p.fail(when="G & !H")
    # a flip at the window's first code means the bit began below it
    p.alu("SUB", "A", "B", "I", when="G")
    p.alu("ADD", "A", "A", "CPU", shift=1, when="G")
    p.alu("ADD", "A", "A", "WI", when="G")
    p.alu("ADD", "A", "A", imm=8, when="G")
    p.alu("LT", "", "A", imm=1, when="G")
    p.fail(when="G & P")
    p.copy("S", "B", when="G")
    p.alu("ADD", "Q", "S", "CPU", when="G")
    p.alu("ADD", "Q", "Q", imm=-32, when="G")
    p.flag("F", 1, when="G")
    find(p, "Q", "SAMPLE", 1, 2, 8, 3, first=False, steps=12)
    p.fail(when="G & !H")
    p.alu("ADD", "B", "B", imm=-1, when="G")
    p.alu("AVG", "Q", "S", "B", when="G")
    p.alu("SUB", "A", "Q", "I", when="G")
    p.alu("LT", "", "WI", "A", when="G")
    p.fail(when="G & P")
    p.alu("SUB", "A", "ZERO", "A", when="G")
    p.alu("LT", "", "WI", "A", when="G")
    p.fail(when="G & P")
    p.set("WQ", 3, when="G")

    p.port("MNEXT")
    p.jump("iq_round", "LOOP", counter=2)

    # A pair whose middle lies more than half a UI from code 256 is measured
    # once more a UI nearer. Deskew would otherwise move it there with the
    # code difference found here, though a code's step changes by several
    # percent over a UI of codes.
    p.alu("GE", "", "WQ", imm=3)
    p.flag("G", "P")
    p.alu("LT", "", "J", imm=1, when="G")
    p.flag("G", "P", when="G")
    p.flag("H", 0)
    p.alu("AVG", "A", "I", "Q", when="G")
    range_bound(p, "B", upper=False)
    p.alu("LT", "", "A", "B", when="G")
    p.alu("ADD", "T", "T", "CPU", when="G & P")
    p.flag("H", 1, when="G & P")
    range_bound(p, "B", upper=True)
    p.alu("GE", "", "A", "B", when="G")
    p.alu("SUB", "T", "T", "CPU", when="G & P")
    p.flag("H", 1, when="G & P")
    p.set("WQ", 0, when="G & H")
    p.set("J", 1, when="G & H")
    p.jump("iq_pass", "ANY", when="G & H")

    p.alu("LT", "", "WQ", imm=3)
    p.fail(when="P")
    p.set("J", 0)
    p.jump("all_failed", "NOACT")

    # =========================================================================
    # Deskew, the pair centred in the error-free window of all four samplers
    # =========================================================================
    p.step("DESKEW")
    p.request("PRBS")
    p.wait(4)
    p.alu("SUB", "S", "Q", "I")
    p.copy("T", "I")

    # Each line's window is searched on its own with LOW, the other line held
    # at its I/Q code. Moved together on ERR, the lines show an edge only on
    # the one or two codes between two eyes, where a sampler errs on a few
    # percent of its bits, so a step can pass into the next eye.
    for line, mask, lower, upper in (("I", 0x5, "WI", "WQ"), ("Q", 0xA, "EQ0", "EQ1")):
        for store in (lower, upper):
            rising = store == lower
            p.flag("G", 1)
            p.copy("I", "T")
            p.alu("ADD", "Q", "T", "S")
            p.alu("SUB" if rising else "ADD", line, line, "CPU", shift=2)
            p.measure("LOW", mask, 2, long=True)
            p.flag("F", "P")

            # clean start: outwards to the first flagged code; else inwards to clean
            p.flag("G", "!P")
            find(p, line, "LOW", mask, 2, DESKEW_STEP, 2, up=not rising, first=False, long=False,
                 steps=WINDOW_STEPS)
            p.copy(store, line, when="G & !H")
            p.alu("ADD", store, "B", imm=1 if rising else -1, when="G & H")
            p.flag("G", "F")
            find(p, line, "LOW", mask, 2, DESKEW_STEP, 2, up=rising, first=False, long=False,
                 steps=WINDOW_STEPS)
            p.fail(when="G & !H")
            p.copy(store, "B", when="G & H")

    # The middles of the two lines' own windows give Q - I a second time,
    # from edges at other codes than the marks' flips and so with another
    # rounding. Where the two agree within two codes their mean is kept:
    # A is twice the difference of the windows' middles less twice S, and
    # S moves by a quarter of it, rounded.
    p.flag("G", 1)
    p.alu("ADD", "A", "EQ0", "EQ1")
    p.alu("SUB", "A", "A", "WI")
    p.alu("SUB", "A", "A", "WQ")
    p.alu("SUB", "A", "A", "S")
    p.alu("SUB", "A", "A", "S")
    p.alu("LT", "", "A", imm=-4)
    p.flag("G", 0, when="P")
    p.alu("GE", "", "A", imm=5)
    p.flag("G", 0, when="P")
    p.alu("ADD", "A", "A", imm=2)
    p.alu("ADD", "S", "S", "A", shift=2, when="G")

    # window of all four samplers in I codes, where both lines' windows overlap
    p.alu("SUB", "EQ0", "EQ0", "S")
    p.alu("SUB", "EQ1", "EQ1", "S")
    p.alu("LT", "", "WI", "EQ0")
    p.copy("WI", "EQ0", when="P")
    p.alu("LT", "", "EQ1", "WQ")
    p.copy("WQ", "EQ1", when="P")
    p.alu("LT", "", "WI", "WQ")
    p.fail(when="!P")

    # Centre, then whole UIs towards the middle of the range. The I/Q step
    # left the pair's middle within half a UI of code 256; a 32nd of a UI
    # more keeps the centring's few codes from moving it a UI.
    p.flag("G", 1)
    p.alu("AVG", "T", "WI", "WQ")
    p.alu("SUB", "WI", "WQ", "WI")
    p.loop(2, 2)
    p.label("deskew_middle")
    p.alu("ADD", "A", "T", "S", shift=1)
    range_bound(p, "B", upper=False, slack=True)
    p.alu("LT", "", "A", "B")
    p.alu("ADD", "T", "T", "CPU", when="P")
    p.alu("ADD", "A", "T", "S", shift=1)
    range_bound(p, "B", upper=True, slack=True)
    p.alu("GE", "", "A", "B")
    p.alu("SUB", "T", "T", "CPU", when="P")
    p.jump("deskew_middle", "LOOP", counter=2)

    # -------------------------------------------------------------------------
    # edge_sel: where each hand-off fails, at whole UIs and inside the eye
    # -------------------------------------------------------------------------
    # Points T + j CPU + u for j = -1, 0, 1 and u = -3h, -h, h, 3h with
    # h = W / 8 keep the samplers inside the eye, so only a hand-off that
    # does not fit makes errors there. WI holds 2h and WQ the point.
    p.copy("WI", "WI", shift=2)
    p.flag("H", 0)
    for selection, force in ((0, 2), (1, 3)):
        point = f"edge_point_{selection}"
        column = f"edge_column_{selection}"
        p.port("FORCE", force)
        p.flag("G", 1 if selection == 0 else "!H")
        p.flag("F", selection, when="G")
        p.alu("SUB", "WQ", "T", "CPU", when="G")
        p.loop(2, 3)
        p.label(column)
        p.alu("SUB", "WQ", "WQ", "WI", when="G")
        p.alu("SUB", "WQ", "WQ", "WI", shift=1, when="G")
        p.loop(3, 4)
        p.label(point)
        p.flag("V", 0)
        p.copy("I", "WQ", when="G")
        p.alu("ADD", "Q", "I", "S", when="G")
        p.measure("ERR", 0xF, 2, long=True)
        p.flag("P", 0, when="V")
        p.copy("A", "I", when="G & P & !H")
        p.copy("B", "I", when="G & P")
        p.flag("H", 1, when="G & P")
        p.alu("ADD", "WQ", "WQ", "WI", when="G")
        p.jump(point, "LOOP", counter=3)
        p.alu("SUB", "WQ", "WQ", "WI", when="G")
        p.alu("SUB", "WQ", "WQ", "WI", when="G")
        p.alu("SUB", "WQ", "WQ", "WI", shift=1, when="G")
        p.alu("ADD", "WQ", "WQ", "CPU", when="G")
        p.jump(column, "LOOP", counter=2)
    p.port("FORCE", 0)
    p.flag("F", 0, when="!H")

    # quarter of the hand-off period from the failing span's centre z:
    # r = (z - T) / CPU, quarter = base + [r >= -1] + [r >= 0] + [r >= 1]
    p.alu("AVG", "A", "A", "B")
    p.alu("SUB", "A", "A", "T")
    p.lane("QSET", 0, when="!F")
    p.lane("QSET", 2, when="F")
    p.alu("SUB", "B", "ZERO", "CPU")
    for reference in ("B", "ZERO", "CPU"):
        p.alu("GE", "", "A", reference, when="H")
        p.lane("QINC", when="H & P")

    # check on PRBS with the chosen edge_sel, and with the other if it fails
    p.copy("I", "T")
    p.alu("ADD", "Q", "T", "S")
    p.measure("ERR", 0xF, 4, long=True)
    p.lane("QTOG", when="P")
    p.measure("ERR", 0xF, 4, long=True, count=True)
    p.fail(when="P")

    # each line's own window edges and its offset between them, where
    # tracking starts
    p.copy("WQ", "Q")
    deskew_edges(p, "I", 0x5, "S", "U", False, "T")
    deskew_edges(p, "Q", 0xA, "EQ0", "EQ1", True, "WQ")

    # The edges again by tracking's own searches of one word a point, each
    # summed over DESKEW_SEARCHES searches, and the offsets taken between
    # the means. Four words a point find an edge up to a code higher where a
    # sampler errs on a few of its bits, and one search finds it a code
    # either way, so offsets taken from either would move a line in the
    # first bursts.
    for line, mask, q_line, saved in (("I", 0x5, False, "T"), ("Q", 0xA, True, "WQ")):
        name = "q" if q_line else "i"
        p.parameters(line, "ERR", mask, words=1, steps=TRACK_SEARCH_CODES, step=4, up=False, q_line=q_line)
        p.flag("G", 1)
        p.set("J", 0)
        p.set("A", 0)
        p.loop(2, DESKEW_SEARCHES)
        p.label(f"deskew_mean_{name}")
        p.copy("LINE", "EDGE0")
        p.call(f"edge_{name}0")
        p.fail(when="V")
        p.alu("ADD", "J", "J", "EDGE0")
        p.copy("LINE", "EDGE1")
        p.call(f"edge_{name}1")
        p.fail(when="V")
        p.alu("ADD", "A", "A", "EDGE1")
        p.jump(f"deskew_mean_{name}", "LOOP", counter=2)
        p.copy("LINE", saved)
        p.call("deskew_offset")
    p.set("J", 0)
    p.jump("all_failed", "NOACT")

    # =========================================================================
    # Byte and word alignment on the marker
    # =========================================================================
    p.step("ALIGN")
    p.request("ALIGN")
    p.wait(4)
    p.simple("ALIGN")
    p.simple("DSYNC")
    p.port("TRAINED")
    p.step("TRACK")

    # =========================================================================
    # Tracking, I and Q on their own samplers in alternate bursts
    # =========================================================================
    p.label("track")
    for line, mask, q_line in (("I", 0x5, False), ("Q", 0xA, True)):
        if q_line:
            p.label("track_q")
        p.simple("BREQ")
        p.simple("BWAIT")
        p.parameters(line, "ERR", mask, words=1, steps=TRACK_SEARCH_CODES, step=4, up=False,
                     q_line=q_line)
        p.call("track_line")
    p.jump("track")

    # a burst that runs late puts back the code it started with and steps
    # it towards the centre between the edges as far as they were found; a
    # jump or a guessed edge that could not finish is given up, so that the
    # port's bursts go back to normal tracking and the lane is marked again
    # later. The next burst is on the other line: going back to the I line
    # after every late burst held Q still for thousands of words of the
    # ramp, because I bursts run late more often than Q bursts.
    p.label("track_late")
    p.copy("LINE", "T")
    p.lane("HSRCH", imm=3)
    p.jump("track_late_q", "QLINE")
    p.alu("BIT", "", "J", imm=0)
    p.lane("ETOG", when="P")
    p.label("track_late_q")
    p.set("J", 0)
    p.flag("G", 1)
    step_to_centre(p, "G")
    p.simple("BEND")
    p.jump("track", "QLINE")
    p.jump("track_q")

    p.label("all_failed")
    p.port("TRAINED")
    p.simple("HALT")

    find_body(p)
    for handoff in (True, False):
        edge_body(p, "EDGE0", handoff)
        edge_body(p, "EDGE1", handoff)
    far_body(p)
    fraction_body(p)
    offset_body(p)
    deskew_offset_body(p)
    track_body(p)
    return p


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

HEADER = """// =============================================================================
// wadiq_microcode_pkg.sv  sequencer program, generated by rtl/microcode.py
// =============================================================================
// Generated file: edit rtl/microcode.py and run it again.

package wadiq_microcode_pkg;

  import wadiq_pkg::*;

  // Pages of 32 words, so that a simulator that tests case items in turn
  // makes a few dozen compares a fetch rather than hundreds.
  function automatic instr_t microcode(input logic [9:0] address);
    logic [50:0] word;
    word = '0;
    case (address[9:5])
"""

FOOTER = """      default: word = '0;
    endcase
    return instr_t'(word);
  endfunction

endpackage
"""

PAGE = 32


def render():
    p = program()
    words = p.encode()
    names = {address: name for name, address in p.labels.items()}
    lines = [HEADER]
    for page in range(0, len(words), PAGE):
        lines.append(f"      5'd{page // PAGE}: begin\n        case (address[4:0])\n")
        for address in range(page, min(page + PAGE, len(words))):
            if address in names:
                lines.append(f"          // {names[address]}\n")
            lines.append(f"          5'd{address - page:<2}: word = {WORD_BITS}'h{words[address]:013x};  "
                         f"// {address:3d} {p.comments[address]}\n")
        lines.append("          default: word = '0;\n        endcase\n      end\n")
    lines.append(FOOTER)
    return "".join(lines)


def main():
    path = Path(__file__).with_name("wadiq_microcode_pkg.sv")
    text = render()
    if "--check" in sys.argv:
        if not path.exists() or path.read_text() != text:
            print(f"{path} differs from its program", file=sys.stderr)
            return 1
        return 0
    path.write_text(text)
    words = text.count(f": word = {WORD_BITS}'h")
    print(f"{path}: {words} words")
    return 0


if __name__ == "__main__":
    sys.exit(main())
