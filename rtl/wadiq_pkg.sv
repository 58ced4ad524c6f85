// =============================================================================
// wadiq_pkg.sv  constants and types of the port logic
// =============================================================================

package wadiq_pkg;

  // ---------------------------------------------------------------------------
  // Port geometry
  // ---------------------------------------------------------------------------
  localparam int CODE_MAX    = 511;     // delay_line code
  localparam int REF_MAX     = 63;      // ref_dac code
  localparam int RESET_REF   = 24;
  localparam int RESET_CODE  = 256;

  // ---------------------------------------------------------------------------
  // Tracking and training defaults (register reset values)
  // ---------------------------------------------------------------------------
  // Fractions of a UI are held in 1/256 UI, finer than a code up to 256
  // codes per UI, and scaled by each lane's own codes per UI. Some of these
  // constants are read only by microcode.py and by the model, so they are
  // exempt from the unused-parameter check.
  /* verilator lint_off UNUSEDPARAM */
  localparam int UI_FRACTION_BITS   = 8;
  localparam int TRIM_LIMIT_64THS   = 16;     // 0.25 UI
  localparam int TRACK_INTERVAL     = 4096;   // words from one burst slot to the next
  localparam int BURST_WORDS        = 64;     // PRBS-7 words in a burst
  localparam int BURST_END          = BURST_WORDS + 1;  // slot position of the end marker
  localparam int TRACK_SEARCH_CODES = 4;      // edge search either side of the last edge
  localparam int TRACK_STEP_CODES   = 1;      // largest move of a code per burst
  localparam int JUMP_REACH         = 16;     // codes either side searched for a guessed far edge
  localparam int SETTLE_CYCLES      = 12;     // clk320 cycles after a code change
  localparam int TIMEOUT_WORDS      = 8192;
  localparam int INTERVAL_MIN       = 128;
  localparam int BURST_SPARE_CYCLES = 32;     // a code or edge_sel change after a measurement, before user words
  /* verilator lint_on UNUSEDPARAM */

  // ---------------------------------------------------------------------------
  // Alignment marker and slot control words
  // ---------------------------------------------------------------------------
  // MARKER appears exactly once at every bit offset of the repeating block
  // {MARKER, 0, 0, 0} and is at least 8 bits from every other 32-bit window
  // of it. IDLE is its complement.
  localparam logic [31:0] MARKER     = 32'h97B7_5092;
  localparam logic [31:0] SLOT_BURST = MARKER;
  localparam logic [31:0] SLOT_IDLE  = ~MARKER;

  // ---------------------------------------------------------------------------
  // Training steps (failed-step codes)
  // ---------------------------------------------------------------------------
  typedef enum logic [2:0] {
    STEP_NONE   = 3'd0,
    STEP_REF    = 3'd1,
    STEP_CPU    = 3'd2,
    STEP_DUTY   = 3'd3,
    STEP_IQ     = 3'd4,
    STEP_DESKEW = 3'd5,
    STEP_ALIGN  = 3'd6,
    STEP_TRACK  = 3'd7
  } step_t;

  // ---------------------------------------------------------------------------
  // Sideband messages (table in wadiq_sideband.sv)
  // ---------------------------------------------------------------------------
  localparam logic [7:0] MSG_RUNS   = 8'h10;
  localparam logic [7:0] MSG_TOGGLE = 8'h20;
  localparam logic [7:0] MSG_MARK   = 8'h30;   // low two bits give the marked bit
  localparam logic [7:0] MSG_PRBS   = 8'h40;
  localparam logic [7:0] MSG_ALIGN  = 8'h50;
  localparam logic [7:0] MSG_DATA   = 8'h60;
  localparam logic [7:0] MSG_BURST  = 8'h70;

  // Transmit patterns
  typedef enum logic [2:0] {
    PAT_PRBS   = 3'd0,
    PAT_RUNS   = 3'd1,
    PAT_TOGGLE = 3'd2,
    PAT_MARK   = 3'd3,
    PAT_ALIGN  = 3'd4,
    PAT_DATA   = 3'd5
  } pattern_t;

  // ---------------------------------------------------------------------------
  // Sequencer instruction
  // ---------------------------------------------------------------------------
  // The encodings are shared with microcode.py, which uses some that the
  // hardware decodes by default branches.
  /* verilator lint_off UNUSEDPARAM */
  typedef struct packed {
    logic [4:0] op;
    logic [4:0] care;      // lane flags that must match value
    logic [4:0] value;
    logic [4:0] dst;
    logic [4:0] srca;
    logic [4:0] srcb;
    logic       bimm;
    logic [2:0] shift;
    logic [2:0] aop;
    logic [9:0] imm;
    logic [3:0] misc;
  } instr_t;

  // opcodes
  localparam logic [4:0] OP_NOP   = 5'd0;
  localparam logic [4:0] OP_ALU   = 5'd1;
  localparam logic [4:0] OP_FLAG  = 5'd2;
  localparam logic [4:0] OP_LANE  = 5'd3;
  localparam logic [4:0] OP_MEAS  = 5'd4;
  localparam logic [4:0] OP_REQ   = 5'd5;
  localparam logic [4:0] OP_WAIT  = 5'd6;
  localparam logic [4:0] OP_STEP  = 5'd7;
  localparam logic [4:0] OP_JMP   = 5'd8;
  localparam logic [4:0] OP_LOOP  = 5'd9;
  localparam logic [4:0] OP_PORT  = 5'd10;
  localparam logic [4:0] OP_ALIGN = 5'd11;
  localparam logic [4:0] OP_DSYNC = 5'd12;
  localparam logic [4:0] OP_BREQ  = 5'd13;
  localparam logic [4:0] OP_BWAIT = 5'd14;
  localparam logic [4:0] OP_BEND  = 5'd15;
  localparam logic [4:0] OP_HALT  = 5'd16;
  localparam logic [4:0] OP_CALL  = 5'd17;
  localparam logic [4:0] OP_PARAM = 5'd18;

  // lane flags
  localparam int FLAG_P = 0;   // last measurement or comparison
  localparam int FLAG_H = 1;   // search hit
  localparam int FLAG_F = 2;   // value before the search
  localparam int FLAG_G = 3;   // lane takes part
  localparam int FLAG_V = 4;   // code clamped at a range end

  // ALU operations
  localparam logic [2:0] ALU_ADD   = 3'd0;
  localparam logic [2:0] ALU_SUB   = 3'd1;
  localparam logic [2:0] ALU_AVG   = 3'd2;
  localparam logic [2:0] ALU_LT    = 3'd3;
  localparam logic [2:0] ALU_GE    = 3'd4;
  localparam logic [2:0] ALU_BIT   = 3'd5;    // P = bit imm of operand a
  localparam logic [2:0] ALU_STEP  = 3'd6;    // a + 1 where F is set, a - 1 elsewhere
  localparam logic [2:0] ALU_MAC   = 3'd7;    // (a + b where bit imm of T is set) / 2

  // lane registers
  localparam logic [4:0] R_I     = 5'd0;
  localparam logic [4:0] R_Q     = 5'd1;
  localparam logic [4:0] R_REF   = 5'd2;
  localparam logic [4:0] R_CPU   = 5'd3;
  localparam logic [4:0] R_WI    = 5'd4;    // I window in training, I offset in tracking
  localparam logic [4:0] R_WQ    = 5'd5;    // Q window in training, Q offset in tracking
  localparam logic [4:0] R_A     = 5'd6;
  localparam logic [4:0] R_B     = 5'd7;
  localparam logic [4:0] R_T     = 5'd8;
  localparam logic [4:0] R_S     = 5'd9;    // also the I line's lower edge in tracking
  localparam logic [4:0] R_U     = 5'd10;   // also the I line's upper edge in tracking
  localparam logic [4:0] R_EQ0   = 5'd11;   // the Q line's lower edge
  localparam logic [4:0] R_EQ1   = 5'd12;   // the Q line's upper edge
  localparam logic [4:0] R_J     = 5'd13;   // tracking state: 1 jump pending, 2 edge unsure, 4 down, 8 Q
  localparam int         REGS    = 14;

  // stand-ins replaced by the call's registers as an instruction is fetched
  localparam logic [4:0] R_WIDTH        = 5'd16;
  localparam logic [4:0] R_LINE         = 5'd17;
  localparam logic [4:0] R_EDGE0        = 5'd18;
  localparam logic [4:0] R_EDGE1        = 5'd19;
  localparam logic [4:0] R_OFFSET       = 5'd20;
  localparam logic [4:0] R_OTHER        = 5'd21;
  localparam logic [4:0] R_OTHER_EDGE0  = 5'd22;
  localparam logic [4:0] R_OTHER_EDGE1  = 5'd23;
  localparam logic [4:0] R_OTHER_OFFSET = 5'd24;
  localparam logic [4:0] R_ZERO         = 5'd31;

  // flag sources
  localparam logic [3:0] FS_ZERO  = 4'd0;
  localparam logic [3:0] FS_ONE   = 4'd1;
  localparam logic [3:0] FS_P     = 4'd2;
  localparam logic [3:0] FS_NP    = 4'd3;
  localparam logic [3:0] FS_H     = 4'd4;
  localparam logic [3:0] FS_F     = 4'd5;
  localparam logic [3:0] FS_V     = 4'd6;
  localparam logic [3:0] FS_PXF   = 4'd7;
  localparam logic [3:0] FS_NH    = 4'd8;
  localparam logic [3:0] FS_Z     = 4'd9;    // garbled bytes in the last measurement

  // lane operations
  localparam logic [3:0] LOP_QSET  = 4'd0;
  localparam logic [3:0] LOP_QINC  = 4'd1;
  localparam logic [3:0] LOP_QDEC  = 4'd2;
  localparam logic [3:0] LOP_QTOG  = 4'd3;
  localparam logic [3:0] LOP_KSET  = 4'd4;
  localparam logic [3:0] LOP_JUP   = 4'd5;   // codes one UI up
  localparam logic [3:0] LOP_JDOWN = 4'd6;   // codes one UI down
  localparam logic [3:0] LOP_PSET  = 4'd7;
  localparam logic [3:0] LOP_GPSEL = 4'd8;
  localparam logic [3:0] LOP_FAIL  = 4'd9;
  localparam logic [3:0] LOP_KNEXT = 4'd10;
  localparam logic [3:0] LOP_ETOG  = 4'd11;  // edge_sel toggled for a while, alignment kept
  localparam logic [3:0] LOP_HSRCH = 4'd12;  // I edge search hand-off: imm[2] edge, [1:0] select,
                                             // garbled, end, clear

  // measurement kinds
  localparam logic [2:0] MEAS_SAMPLE = 3'd0;
  localparam logic [2:0] MEAS_ERR    = 3'd1;
  localparam logic [2:0] MEAS_ONES   = 3'd2;
  localparam logic [2:0] MEAS_ZEROS  = 3'd3;
  localparam logic [2:0] MEAS_MARK   = 3'd4;
  localparam logic [2:0] MEAS_LOW    = 3'd5;    // ERR, or the four samplers out of bit order
  localparam logic [2:0] MEAS_HIGH   = 3'd6;    // ERR, or the line not yet one bit late

  // jump conditions
  localparam logic [3:0] J_ALWAYS   = 4'd0;
  localparam logic [3:0] J_SEARCH   = 4'd1;
  localparam logic [3:0] J_NOSEARCH = 4'd2;
  localparam logic [3:0] J_LOOP     = 4'd3;    // counter in dst
  localparam logic [3:0] J_NPAIR    = 4'd4;
  localparam logic [3:0] J_DONE     = 4'd5;
  localparam logic [3:0] J_NOACT    = 4'd9;
  localparam logic [3:0] J_ANY      = 4'd10;   // any active lane matches the condition
  localparam logic [3:0] J_QLINE    = 4'd11;   // the call's line is Q
  localparam logic [3:0] J_NFIRST   = 4'd12;
  localparam logic [3:0] J_RETURN   = 4'd13;
  localparam logic [3:0] J_STEPS    = 4'd14;   // J_LOOP while a lane still searches

  // call parameters
  typedef struct packed {
    logic [4:0] line;
    logic [4:0] width;
    logic       q_line;     // the stand-ins for edges and offsets take the Q line's
    logic [2:0] kind;
    logic [3:0] select;
    logic [2:0] shift;
    logic       long_settle;
    logic [4:0] step;
    logic       first;
    logic       pair;
    logic       up;
    logic [4:0] refine;
    logic [9:0] steps;
  } call_t;

  localparam logic [2:0] MEAS_PARAM  = 3'd7;
  /* verilator lint_on UNUSEDPARAM */

  // port operations
  localparam logic [3:0] POP_SUM     = 4'd0;
  localparam logic [3:0] POP_MEAN    = 4'd1;
  localparam logic [3:0] POP_DINIT   = 4'd2;
  localparam logic [3:0] POP_DSTEP   = 4'd3;
  localparam logic [3:0] POP_FORCE   = 4'd4;
  localparam logic [3:0] POP_MPOS    = 4'd5;
  localparam logic [3:0] POP_MNEXT   = 4'd6;
  localparam logic [3:0] POP_TRAINED = 4'd7;
  localparam logic [3:0] POP_DPICK   = 4'd8;

  // ---------------------------------------------------------------------------
  // PRBS-7 (x^7 + x^6 + 1), eight bits a cycle
  // ---------------------------------------------------------------------------
  // state[i] holds the bit sent i + 1 bits ago, as in the project's prbs7();
  // byte bit 0 is sent first. Written out bit by bit because simulators
  // evaluate loop bodies slowly and these run every cycle on every lane.
  function automatic logic [7:0] prbs7_byte(input logic [6:0] state);
    return {state[4] ^ state[6],
            state[5] ^ state[6] ^ state[0],
            state[0] ^ state[1],
            state[1] ^ state[2],
            state[2] ^ state[3],
            state[3] ^ state[4],
            state[4] ^ state[5],
            state[5] ^ state[6]};
  endfunction

  // state after a byte has been sent: its last seven bits, newest in bit 0
  function automatic logic [6:0] prbs7_after(input logic [7:1] data);
    return {data[1], data[2], data[3], data[4], data[5], data[6], data[7]};
  endfunction

endpackage
