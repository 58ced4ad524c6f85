// =============================================================================
// wadiq_sequencer.sv  microcoded training and tracking sequencer
// =============================================================================

module wadiq_sequencer
  import wadiq_pkg::*;
  import wadiq_microcode_pkg::*;
#(
  parameter int LANES = 16
) (
  input  logic                   clk320,
  input  logic                   rst_n,
  input  logic [1:0]             phase,

  // registers
  input  logic                   enable,
  input  logic                   restart_request,
  input  logic                   track_enable,
  input  logic                   duty_invert,
  input  logic [7:0]             settle_cycles,
  input  logic [5:0][15:0]       timeouts,        // REF, CPU, DUTY, IQ, DESKEW, ALIGN
  input  logic [5:0]             trim_limit,
  input  logic                   clock_write,
  input  logic [5:0]             clock_value_i,
  input  logic [5:0]             clock_value_q,

  // lanes
  input  logic                   any_searching,
  input  logic                   any_match,
  input  logic                   any_garbled,
  input  logic [LANES-1:0]       active,
  input  logic signed [13:0]     lane_sum,
  input  logic [4:0]             lane_count,
  output instr_t                 instr,          // with the call's fields put in
  output logic                   execute,
  output logic                   decide,
  output logic                   sum_start,
  output logic                   meas_clear,
  output logic                   meas_accumulate,
  output logic                   meas_done,
  output logic                   count_enable,
  output step_t                  step,
  output logic                   timeout_fail,
  output logic [1:0]             mark_position,
  output logic [1:0]             force_edge,
  output logic [1:0]             pattern_kind,
  output logic                   auto_edge,
  output logic                   align_start,
  input  logic                   align_done,
  output logic                   words_on,
  output logic                   restart,

  // slot framing
  input  logic                   sync_found,
  input  logic                   burst_start,
  input  logic                   burst_end,
  input  logic [6:0]             burst_left,
  output logic                   slot_search,

  // sideband requester
  input  logic                   request_busy,
  input  logic                   request_done,
  output logic                   request_start,
  output logic [7:0]             request_message,

  output logic [5:0]             clock_ref_i,
  output logic [5:0]             clock_ref_q,
  output logic                   trained,
  output logic [9:0]             program_counter,
  output logic                   waiting_sideband
);

  typedef enum logic [4:0] {
    S_IDLE, S_RUN, S_SETTLE, S_MEASURE, S_REQUEST, S_WAIT, S_SUM, S_DIVIDE,
    S_ALIGN, S_DATA_REQUEST, S_DATA_WAIT, S_BURST, S_BURST_END, S_HALT,
    S_JUMP, S_CHECK
  } state_t;

  state_t             state;
  instr_t             fetched;
  call_t              call;
  logic [1:0][9:0]    returns;
  logic [9:0]         pc;
  logic [15:0]        counter;
  logic [3:0][9:0]    loops;
  logic [15:0]        timeout;
  logic               timeout_on;
  logic [1:0]         retries;
  logic               sync_seen;
  logic               burst_begun;   // burst start and end seen ahead of the program
  logic               burst_over;
  logic               enabled_before;

  assign program_counter  = pc;
  assign auto_edge        = step >= STEP_REF && step <= STEP_DESKEW && force_edge == 2'd0
                            && pattern_kind != 2'd0;
  assign waiting_sideband = (state == S_REQUEST) || (state == S_DATA_REQUEST);
  assign words_on         = (step == STEP_ALIGN) || (step == STEP_TRACK);

  // ---------------------------------------------------------------------------
  // Call parameters
  // ---------------------------------------------------------------------------
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [4:0] register_of(input logic [4:0] index, input call_t parameters);
    logic q;
    q = parameters.q_line;
    case (index)
      R_WIDTH:        return parameters.width;
      R_LINE:         return parameters.line;
      R_EDGE0:        return q ? R_EQ0 : R_S;
      R_EDGE1:        return q ? R_EQ1 : R_U;
      R_OFFSET:       return q ? R_WQ : R_WI;
      R_OTHER:        return q ? R_I : R_Q;
      R_OTHER_EDGE0:  return q ? R_S : R_EQ0;
      R_OTHER_EDGE1:  return q ? R_U : R_EQ1;
      R_OTHER_OFFSET: return q ? R_WI : R_WQ;
      default:        return index;
    endcase
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // The call's fields go in as the instruction is fetched, so the broadcast
  // instruction leaves a register. PARAM is always followed by CALL, which
  // takes nothing from the parameters, so the fetch after PARAM needs none.
  // The call's first and pair bits steer jumps, not fields.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic instr_t substitute(input instr_t raw, input call_t parameters);
    instr_t word;
    word      = raw;
    word.dst  = register_of(raw.dst, parameters);
    word.srca = register_of(raw.srca, parameters);
    word.srcb = register_of(raw.srcb, parameters);
    if (raw.op == OP_ALU && raw.bimm) begin
      case (raw.misc)
        4'd1:    word.imm = parameters.up ? 10'(parameters.step) : -10'(parameters.step);
        4'd2:    word.imm = parameters.up ? 10'd0 : 10'd1;
        4'd3:    word.imm = parameters.q_line ? 10'd0 : 10'd8;      // the other line is Q
        4'd4:    word.imm = parameters.up ? 10'd1 : -10'd1;
        4'd5:    word.imm = 10'(trim_limit);
        4'd8:    word.imm = parameters.up ? -10'd1 : 10'd1;
        default: ;
      endcase
    end
    if (raw.op == OP_MEAS && raw.aop == MEAS_PARAM) begin
      word.aop   = parameters.kind;
      word.misc  = parameters.select;
      word.shift = parameters.shift;
      word.bimm  = parameters.long_settle | raw.bimm;
    end
    if (raw.op == OP_LOOP && raw.misc[0]) word.imm = parameters.steps;
    if (raw.op == OP_LOOP && raw.misc[1]) word.imm = {5'd0, parameters.refine};
    if (raw.op == OP_FLAG || raw.op == OP_LANE || raw.op == OP_JMP || raw.op == OP_PORT
        || raw.op == OP_MEAS || raw.op == OP_LOOP) begin
      word.dst = raw.dst;
    end
    if (raw.op == OP_PARAM) word = raw;
    return word;
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  assign instr = fetched;

  // ---------------------------------------------------------------------------
  // Duty trim
  // ---------------------------------------------------------------------------
  // Each clock lane's reference moves one code at a time against the sum of
  // the lanes' duty errors until the sum changes sign, and the two codes
  // around the change are kept with their sums. The pair of references is
  // then chosen from the four combinations for the least difference of the
  // two clocks' errors, and of those the least error: after I/Q calibration
  // the falling pair takes that difference as its I/Q error.
  logic                    duty_done;
  logic                    duty_first;
  logic                    duty_up;
  logic signed [13:0]      duty_previous;
  logic [5:0]              duty_code_before;
  logic [1:0][1:0][5:0]    pair_code;      // [clock][lower, upper]
  logic [1:0][1:0][13:0]   pair_error;

  function automatic logic [13:0] magnitude(input logic signed [13:0] value);
    return (value < 0) ? 14'(-value) : 14'(value);
  endfunction

  // ---------------------------------------------------------------------------
  // Jump conditions
  // ---------------------------------------------------------------------------
  logic taken;

  always_comb begin
    case (instr.misc)
      J_ALWAYS:   taken = 1'b1;
      J_SEARCH:   taken = any_searching;
      J_NOSEARCH: taken = !any_searching;
      J_LOOP:     taken = (loops[instr.dst[1:0]] != 10'd1) && (loops[instr.dst[1:0]] != 10'd0);
      J_STEPS:    taken = (loops[instr.dst[1:0]] != 10'd1) && (loops[instr.dst[1:0]] != 10'd0)
                          && any_searching;
      J_NPAIR:    taken = !call.pair;
      J_NFIRST:   taken = !call.first;
      J_QLINE:    taken = call.q_line;
      J_RETURN:   taken = 1'b1;
      J_DONE:     taken = duty_done;
      J_NOACT:    taken = ~|active;
      J_ANY:      taken = 1'b0;          // decided by the lanes, see S_JUMP
      default:    taken = 1'b0;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Division for the clock-lane mean
  // ---------------------------------------------------------------------------
  // bit_index counts down from 6; bit bit_index - 1 is decided in each cycle
  logic [10:0] dividend;
  logic [5:0]  quotient;
  logic [2:0]  bit_index;
  logic [10:0] trial;

  assign trial = {6'd0, lane_count} << (bit_index - 3'd1);

  // ---------------------------------------------------------------------------
  // Control
  // ---------------------------------------------------------------------------
  logic [9:0] target;
  logic       late_measure;
  logic [9:0] burst_need;
  // a measurement with a late target must see burst words to its end: its
  // settling, its words and a spare, against the words the burst has left.
  // A check that counts errors leaves the codes where they are but may be
  // followed by a change of edge_sel, so it keeps the whole spare too.
  assign target       = instr.imm;
  assign burst_need   = (instr.bimm ? {1'b0, settle_cycles, 1'b0} : {2'd0, settle_cycles})
                      + (10'd4 << instr.shift) + 10'(BURST_SPARE_CYCLES);
  assign late_measure = (instr.op == OP_MEAS) && (instr.imm != 10'd0)
                      && ({1'b0, burst_left, 2'b00} < burst_need);

  always_comb begin
    execute         = (state == S_RUN) && (instr.op == OP_ALU || instr.op == OP_FLAG || instr.op == OP_LANE);
    meas_clear      = (state == S_SETTLE);
    meas_accumulate = (state == S_MEASURE) && (counter != 16'd0);
    meas_done       = (state == S_MEASURE) && (counter == 16'd0);
    count_enable    = meas_accumulate && instr.dst[0];
    decide          = (state == S_RUN) && (instr.op == OP_JMP) && (instr.misc == J_ANY);
    sum_start       = (state == S_RUN) && (instr.op == OP_PORT) && (instr.misc == POP_SUM);
    align_start     = (state == S_RUN) && (instr.op == OP_ALIGN);
    slot_search     = (state == S_DATA_REQUEST) || (state == S_DATA_WAIT);
    request_start   = 1'b0;
    request_message = instr.imm[7:0] | (instr.bimm ? {6'd0, mark_position} : 8'd0);
    if (state == S_RUN && instr.op == OP_REQ && !request_busy) request_start = 1'b1;
    if (state == S_RUN && instr.op == OP_DSYNC && !request_busy) begin
      request_start   = 1'b1;
      request_message = MSG_DATA;
    end
    if (state == S_RUN && instr.op == OP_BREQ && track_enable && !request_busy) begin
      request_start   = 1'b1;
      request_message = MSG_BURST;
    end
  end

  // ---------------------------------------------------------------------------
  // Next instruction
  // ---------------------------------------------------------------------------
  // One fetch from the program for every path, so the program appears once
  // in the netlist and the broadcast instruction leaves a register.
  logic       restarting;
  logic       advance;
  logic [9:0] next_pc;

  assign restarting = restart_request || (enable && !enabled_before);

  always_comb begin
    advance = 1'b0;
    next_pc = pc;
    case (state)
      S_RUN: begin
        case (instr.op)
          // a measurement with a late target goes there once the burst
          // has too few words left
          OP_MEAS:  if (late_measure) next_pc = target;
          OP_REQ, OP_WAIT, OP_ALIGN, OP_DSYNC, OP_BWAIT, OP_BEND, OP_HALT: ;
          OP_PORT: advance = (instr.misc != POP_SUM) && (instr.misc != POP_MEAN);
          OP_BREQ: advance = track_enable && !request_busy;
          // jumps on sequencer state take one cycle; a jump on the lanes'
          // flags is decided in this cycle and fetched in the next, so no
          // lane flag reaches the program in the same cycle
          OP_JMP: begin
            if (instr.misc == J_RETURN) next_pc = returns[0];
            else if (instr.misc == J_ANY) ;
            else if (taken)             next_pc = target;
            else                        advance = 1'b1;
          end
          OP_CALL: next_pc = target;
          default: advance = 1'b1;
        endcase
      end
      // a jump decides in S_RUN and fetches from the registered decision, so
      // the lanes' flags do not reach the program in the same cycle
      S_JUMP: begin
        if (any_match) next_pc = target;
        else                        advance = 1'b1;
      end
      S_MEASURE:     advance = (counter == 16'd0) && !auto_edge;
      S_CHECK:       advance = !(auto_edge && retries != 2'd2 && any_garbled);
      S_REQUEST:     advance = request_done;
      S_WAIT, S_SUM: advance = (counter <= 16'd1);
      S_DIVIDE:      advance = (bit_index == 3'd0);
      S_ALIGN:       advance = align_done || !timeout_on;
      S_DATA_REQUEST: advance = request_done && (sync_seen || sync_found);
      S_DATA_WAIT:   advance = sync_found || !timeout_on;
      S_BURST:       advance = burst_start || burst_begun;
      S_BURST_END:   advance = burst_end || burst_over;
      default: ;
    endcase
    if (advance) next_pc = pc + 10'd1;
    if (restarting) next_pc = 10'd0;
    if (!enable) next_pc = pc;
  end

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      pc      <= '0;
      fetched <= microcode(10'd0);
    end else begin
      pc <= next_pc;
      if (next_pc != pc) fetched <= substitute(microcode(next_pc), call);
    end
  end

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      state          <= S_IDLE;
      call           <= '0;
      returns        <= '0;
      counter        <= '0;
      loops          <= '0;
      timeout        <= '0;
      timeout_on     <= 1'b0;
      timeout_fail   <= 1'b0;
      retries        <= '0;
      sync_seen      <= 1'b0;
      burst_begun    <= 1'b0;
      burst_over     <= 1'b0;
      pattern_kind   <= '0;
      step           <= STEP_NONE;
      mark_position  <= '0;
      force_edge     <= '0;
      restart        <= 1'b0;
      clock_ref_i    <= 6'(RESET_REF);
      clock_ref_q    <= 6'(RESET_REF);
      trained        <= 1'b0;
      duty_done        <= 1'b0;
      duty_first       <= 1'b0;
      duty_up          <= 1'b0;
      duty_previous    <= '0;
      duty_code_before <= '0;
      pair_code        <= '0;
      pair_error       <= '0;
      dividend       <= '0;
      quotient       <= '0;
      bit_index      <= '0;
      enabled_before <= 1'b0;
    end else begin
      timeout_fail   <= 1'b0;
      restart        <= 1'b0;
      enabled_before <= enable;
      if (burst_start && state != S_BURST) begin
        burst_begun <= 1'b1;
        burst_over  <= 1'b0;
      end
      if (burst_end && state != S_BURST_END) burst_over <= 1'b1;

      // step time-out, paused while the sideband waits on the far die
      if (timeout_on && phase == 2'd0 && !waiting_sideband) begin
        if (timeout <= 16'd1) begin
          timeout_on   <= 1'b0;
          timeout_fail <= 1'b1;
        end else begin
          timeout <= timeout - 16'd1;
        end
      end

      if (clock_write) begin
        clock_ref_i <= clock_value_i;
        clock_ref_q <= clock_value_q;
      end

      if (restarting) begin
        restart       <= 1'b1;
        if (enable) state <= S_RUN;
        else        state <= S_IDLE;
        timeout_on    <= 1'b0;
        step          <= STEP_NONE;
        trained       <= 1'b0;
        force_edge    <= '0;
        mark_position <= '0;
        clock_ref_i   <= 6'(RESET_REF);
        clock_ref_q   <= 6'(RESET_REF);
      end else if (!enable) begin
        state <= S_IDLE;
      end else begin
        case (state)
          S_IDLE: ;

          S_RUN: begin
            case (instr.op)
              OP_MEAS: begin
                if (!late_measure) begin
                  counter <= instr.bimm ? {7'd0, settle_cycles, 1'b0} : {8'd0, settle_cycles};
                  state   <= S_SETTLE;
                end
              end
              OP_REQ: begin
                if (!request_busy) state <= S_REQUEST;
                case (instr.imm[7:4])
                  4'h1:       pattern_kind <= 2'd1;
                  4'h2, 4'h3: pattern_kind <= 2'd2;
                  4'h4:       pattern_kind <= 2'd3;
                  default:    pattern_kind <= 2'd0;
                endcase
              end
              OP_WAIT: begin
                counter <= {4'd0, instr.imm, 2'd0};
                state   <= S_WAIT;
              end
              OP_STEP: begin
                step <= step_t'(instr.imm[2:0]);
                // tracking bursts are PRBS, judged for hand-off faults
                if (instr.imm[2:0] == 3'(STEP_TRACK)) pattern_kind <= 2'd3;
                if (instr.imm[2:0] >= 3'(STEP_REF) && instr.imm[2:0] <= 3'(STEP_ALIGN)) begin
                  timeout    <= timeouts[instr.imm[2:0] - 3'd1];
                  timeout_on <= 1'b1;
                end else begin
                  timeout_on <= 1'b0;
                end
              end
              OP_JMP: begin
                if ((instr.misc == J_LOOP || instr.misc == J_STEPS) && loops[instr.dst[1:0]] != 10'd0) begin
                  loops[instr.dst[1:0]] <= loops[instr.dst[1:0]] - 10'd1;
                end
                if (instr.misc == J_RETURN) returns[0] <= returns[1];
                if (instr.misc == J_ANY)    state <= S_JUMP;
              end
              OP_LOOP: begin
                loops[instr.dst[1:0]] <= instr.imm;
              end
              OP_CALL: begin
                returns <= {returns[0], pc + 10'd1};
              end
              OP_PARAM: begin
                call.line        <= fetched.dst;
                call.width       <= fetched.srca;
                call.kind        <= fetched.aop;
                call.select      <= fetched.misc;
                call.shift       <= fetched.shift;
                call.long_settle <= fetched.bimm;
                call.step        <= fetched.care;
                call.first       <= fetched.value[4];
                call.pair        <= fetched.value[3];
                call.up          <= fetched.value[2];
                call.q_line      <= fetched.value[1];
                call.refine      <= fetched.srcb;
                call.steps       <= fetched.imm;
              end
              OP_PORT: begin
                case (instr.misc)
                  POP_SUM: begin
                    counter <= 16'd3;
                    state   <= S_SUM;
                  end
                  POP_MEAN: begin
                    dividend  <= 11'($unsigned(lane_sum)) + {7'd0, lane_count[4:1]};
                    quotient  <= '0;
                    bit_index <= 3'd6;
                    state     <= S_DIVIDE;
                  end
                  POP_DINIT: begin
                    duty_first <= 1'b1;
                    duty_done  <= 1'b0;
                  end
                  POP_DSTEP: begin
                    logic [5:0]  code, code_lower, code_upper, next_code;
                    logic [13:0] error_lower, error_upper;
                    logic        up, finish;
                    code        = instr.bimm ? clock_ref_q : clock_ref_i;
                    up          = duty_first ? ((lane_sum > 0) ^ duty_invert) : duty_up;
                    next_code   = code;
                    code_lower  = code;
                    code_upper  = code;
                    error_lower = lane_sum;
                    error_upper = lane_sum;
                    finish      = 1'b1;
                    if (lane_count == 0) begin
                      if (!duty_first) begin
                        next_code   = duty_code_before;
                        code_lower  = duty_code_before;
                        code_upper  = duty_code_before;
                        error_lower = duty_previous;
                        error_upper = duty_previous;
                      end
                    end else if (!duty_first && (lane_sum == 0 || ((lane_sum < 0) != (duty_previous < 0)))) begin
                      code_lower  = duty_code_before;
                      error_lower = duty_previous;
                    end else if (lane_sum != 0 && !(up ? (code >= 6'd62) : (code <= 6'd1))) begin
                      finish    = 1'b0;
                      next_code = up ? code + 6'd1 : code - 6'd1;
                    end
                    duty_first       <= 1'b0;
                    duty_up          <= up;
                    duty_previous    <= lane_sum;
                    duty_code_before <= code;
                    duty_done        <= finish;
                    if (instr.bimm) clock_ref_q <= next_code;
                    else            clock_ref_i <= next_code;
                    if (finish) begin
                      pair_code[instr.bimm]  <= {code_upper, code_lower};
                      pair_error[instr.bimm] <= {error_upper, error_lower};
                    end
                  end
                  POP_DPICK: begin
                    logic [14:0] best_apart, apart;
                    logic [13:0] best_worst, worst, error_i, error_q;
                    best_apart = '1;
                    best_worst = '1;
                    for (int i = 0; i < 2; i++) begin
                      for (int q = 0; q < 2; q++) begin
                        error_i = pair_error[0][i];
                        error_q = pair_error[1][q];
                        apart   = ($signed(error_q) > $signed(error_i))
                                  ? 15'($signed(error_q) - $signed(error_i))
                                  : 15'($signed(error_i) - $signed(error_q));
                        worst   = (magnitude(error_i) > magnitude(error_q)) ? magnitude(error_i) : magnitude(error_q);
                        if (apart < best_apart || (apart == best_apart && worst < best_worst)) begin
                          best_apart  = apart;
                          best_worst  = worst;
                          clock_ref_i <= pair_code[0][i];
                          clock_ref_q <= pair_code[1][q];
                        end
                      end
                    end
                  end
                  POP_FORCE: begin
                    force_edge <= instr.imm[1:0];
                  end
                  POP_MPOS: begin
                    mark_position <= instr.imm[1:0];
                  end
                  POP_MNEXT: begin
                    mark_position <= mark_position + 2'd1;
                  end
                  POP_TRAINED: begin
                    trained <= 1'b1;
                  end
                  default: ;
                endcase
              end
              OP_ALIGN: state <= S_ALIGN;
              OP_DSYNC: begin
                sync_seen <= 1'b0;
                if (!request_busy) state <= S_DATA_REQUEST;
              end
              OP_BWAIT: state <= S_BURST;
              OP_BEND:  state <= S_BURST_END;
              OP_HALT:  state <= S_HALT;
              default: ;
            endcase
          end

          S_SETTLE: begin
            if (counter <= 16'd1) begin
              counter <= 16'd4 << instr.shift;
              state   <= S_MEASURE;
            end else begin
              counter <= counter - 16'd1;
            end
          end

          // without the hand-off check the next instruction runs as the
          // result reaches the lanes, which take it before that instruction
          S_MEASURE: begin
            if (counter == 16'd0) begin
              if (auto_edge) state <= S_CHECK;
              else           state <= S_RUN;
            end else begin
              counter <= counter - 16'd1;
            end
          end

          // A window with garbled bytes on any lane is measured again, at
          // most twice. A lane can garble first in the retry that another
          // lane asked for; with one retry its garbled result was taken as
          // the measurement, and a healthy lane failed at CPU.
          S_CHECK: begin
            if (auto_edge && retries != 2'd2 && any_garbled) begin
              retries <= retries + 2'd1;
              counter <= instr.bimm ? {7'd0, settle_cycles, 1'b0} : {8'd0, settle_cycles};
              state   <= S_SETTLE;
            end else begin
              retries <= '0;
              state   <= S_RUN;
            end
          end

          S_REQUEST: begin
            if (request_done) begin
              state <= S_RUN;
            end
          end

          S_WAIT, S_SUM: begin
            if (counter <= 16'd1) begin
              state <= S_RUN;
            end else begin
              counter <= counter - 16'd1;
            end
          end

          S_DIVIDE: begin
            if (bit_index == 3'd0) begin
              if (lane_count != 0) begin
                clock_ref_i <= quotient;
                clock_ref_q <= quotient;
              end
              state <= S_RUN;
            end else begin
              if (trial <= dividend) begin
                dividend                     <= dividend - trial;
                quotient[bit_index - 3'd1]   <= 1'b1;
              end
              bit_index <= bit_index - 3'd1;
            end
          end

          S_ALIGN: begin
            if (align_done || !timeout_on) state <= S_RUN;
          end

          // the IDLE word that starts the far transmitter's slots can arrive
          // before its acknowledge does, so the search runs from the request
          S_DATA_REQUEST: begin
            if (sync_found) sync_seen <= 1'b1;
            if (request_done) begin
              if (sync_seen || sync_found) state <= S_RUN;
              else                         state <= S_DATA_WAIT;
            end
          end

          S_DATA_WAIT: begin
            if (sync_found || !timeout_on) begin
              state <= S_RUN;
            end
          end

          S_BURST: begin
            if (burst_start || burst_begun) begin
              burst_begun <= 1'b0;
              state       <= S_RUN;
            end
          end

          S_BURST_END: begin
            if (burst_end || burst_over) begin
              burst_over <= 1'b0;
              state      <= S_RUN;
            end
          end

          S_HALT: ;

          S_JUMP: state <= S_RUN;

          default: state <= S_RUN;
        endcase
      end
    end
  end

endmodule
