// =============================================================================
// wadiq_lanes.sv  lane registers, ALU and lane state of all lanes
// =============================================================================

module wadiq_lanes
  import wadiq_pkg::*;
#(
  parameter int LANES = 16
) (
  input  logic                   clk320,
  input  logic                   rst_n,
  input  logic                   restart,

  // broadcast from the sequencer
  input  instr_t                 instr,
  input  logic                   execute,
  input  logic                   decide,          // a jump is decided in this cycle
  input  logic                   sum_start,
  input  step_t                  step,
  input  logic                   timeout_fail,
  input  logic [1:0]             force_edge,
  input  logic [1:0]             mark_position,
  input  logic                   auto_edge,

  // measurement results
  input  logic                   result_valid,
  input  logic [LANES-1:0]       outcome,
  input  logic [LANES-1:0]       garbled,

  // alignment and slot checks
  input  logic                   align_load,
  input  logic [LANES-1:0]       align_ok,
  input  logic [LANES-1:0][5:0]  align_delay,
  input  logic [LANES-1:0]       slot_fail,

  // register block
  input  logic [LANES-1:0]       mask,
  input  logic [LANES-1:0]       codes_write,
  input  logic [24:0]            codes_value,
  input  logic                   codes_hold,

  output logic [LANES-1:0][8:0]  i_codes,
  output logic [LANES-1:0][8:0]  q_codes,
  output logic [LANES-1:0][5:0]  ref_codes,
  output logic [LANES-1:0]       edge_sel,
  output logic [LANES-1:0][5:0]  delay,
  output logic [LANES-1:0][1:0]  quarter,
  output logic [LANES-1:0]       active,
  output logic [LANES-1:0]       failed,
  output step_t [LANES-1:0]      failed_step,
  output logic [LANES-1:0]       hold,
  output logic                   any_searching,
  output logic                   any_match,
  output logic signed [13:0]     lane_sum,
  output logic [4:0]             lane_count,
  output logic [12*LANES-1:0]    codes_per_ui,    // 12-bit fields, lane 0 lowest
  output logic [12*LANES-1:0]    edge_i_low,
  output logic [12*LANES-1:0]    edge_i_high,
  output logic [12*LANES-1:0]    edge_q_low,
  output logic [12*LANES-1:0]    edge_q_high
);

  // ---------------------------------------------------------------------------
  // Lane fields
  // ---------------------------------------------------------------------------
  // Every lane register is a 12-bit two's complement field of one vector,
  // lane 0 lowest, and the ALU works on all fields at once: carries and
  // borrows are kept inside a field by the usual masked add and subtract.
  // A flag sits in its bit of each field (P bit 0 ... V bit 4), and a lane
  // condition is bit 0 of each field, spread to the whole field where a
  // register is written. An event-driven simulator then runs a few wide
  // operations for an instruction instead of one per lane.
  localparam int F = 12;
  localparam int W = F * LANES;

  localparam logic [W-1:0] BIT0 = {LANES{12'h001}};
  localparam logic [W-1:0] HIGH = {LANES{12'h800}};
  localparam logic [W-1:0] LOW  = {LANES{12'h7FF}};

  // modulo 2^W the top lane's field comes out right as well
  function automatic logic [W-1:0] fill(input logic [W-1:0] bits);
    return (bits << F) - bits;
  endfunction

  function automatic logic [W-1:0] widen(input logic [LANES-1:0] bits);
    logic [W-1:0] value;
    value = '0;
    for (int lane = 0; lane < LANES; lane++) value[F * lane] = bits[lane];
    return value;
  endfunction

  function automatic logic [W-1:0] add_fields(input logic [W-1:0] a, input logic [W-1:0] b);
    return ((a & LOW) + (b & LOW)) ^ ((a ^ b) & HIGH);
  endfunction

  function automatic logic [W-1:0] sub_fields(input logic [W-1:0] a, input logic [W-1:0] b);
    return ((a | HIGH) - (b & LOW)) ^ ((a ^ ~b) & HIGH);
  endfunction

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  localparam int RI = $clog2(REGS);

  logic [W-1:0]           regs [REGS];
  logic [W-1:0]           flags;
  logic [W-1:0]           live;          // bit 0: active and not held
  logic [LANES-1:0]       mask_seen;
  logic [LANES-1:0][1:0]  select_position;
  logic [LANES-1:0]       garbled_last;  // the last measurement's hand-off faults
  logic [LANES-1:0][1:0]  deviate;       // I edge below (0) or above (1) works on the other edge_sel
  logic [LANES-1:0]       search_flip;   // edge_sel toggled for an I edge search

  assign active       = ~failed & ~mask;
  assign codes_per_ui = regs[RI'(R_CPU)];
  // each line's left window edges below and above its code, from deskew on
  assign edge_i_low   = regs[RI'(R_S)];
  assign edge_i_high  = regs[RI'(R_U)];
  assign edge_q_low   = regs[RI'(R_EQ0)];
  assign edge_q_high  = regs[RI'(R_EQ1)];

  for (genvar lane = 0; lane < LANES; lane++) begin : gen_lane
    assign edge_sel[lane]  = force_edge[1] ? force_edge[0]
                           : (quarter[lane][1] ^ quarter[lane][0] ^ search_flip[lane]);
    assign i_codes[lane]   = regs[RI'(R_I)][F * lane +: 9];
    assign q_codes[lane]   = regs[RI'(R_Q)][F * lane +: 9];
    assign ref_codes[lane] = regs[RI'(R_REF)][F * lane +: 6];
  end

  // ---------------------------------------------------------------------------
  // Lane operations that change the alignment
  // ---------------------------------------------------------------------------
  // A jump moves the sampling point one UI, which rotates the stream one bit.
  // Between quarters 0 and 1 edge_sel also changes, and the hand-off then
  // anchors the byte one clock period (four bits) earlier or later, so those
  // jumps move the delay by three bits and a toggle of edge_sel by four.
  function automatic logic signed [6:0] delay_change(input logic [3:0] operation, input logic [1:0] now);
    case (operation)
      LOP_JUP:   return (now == 2'd1) ? -7'sd3 : 7'sd1;
      LOP_JDOWN: return (now == 2'd0) ? 7'sd3 : -7'sd1;
      LOP_QTOG:  return (now == 2'd0) ? 7'sd4 : (now == 2'd1) ? -7'sd4 : 7'sd0;
      default:   return 7'sd0;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 0; index < REGS; index++) begin
        case (5'(index))
          R_I, R_Q: regs[index] <= {LANES{12'(RESET_CODE)}};
          R_REF:    regs[index] <= {LANES{12'(RESET_REF)}};
          default:  regs[index] <= '0;
        endcase
      end
      flags           <= '0;
      live            <= BIT0;
      mask_seen       <= '0;
      quarter         <= '0;
      delay           <= '0;
      select_position <= '0;
      garbled_last    <= '0;
      deviate         <= '0;
      search_flip     <= '0;
      failed          <= '0;
      failed_step     <= {LANES{STEP_NONE}};
      hold            <= '0;
      any_searching   <= 1'b0;
      any_match       <= 1'b0;
      lane_sum        <= '0;
      lane_count      <= '0;
    end else if (execute || decide || sum_start || result_valid || align_load || timeout_fail
                 || slot_fail != '0 || codes_write != '0 || restart || mask != mask_seen) begin
      logic [W-1:0]     next_flags;
      logic [W-1:0]     now;
      logic [W-1:0]     condition;
      logic [LANES-1:0] next_failed, next_hold;
      logic             flags_changed;

      // a measurement result is taken first, so that an instruction in
      // the same cycle sees it
      now           = result_valid ? ((flags & ~live) | (widen(outcome) & live)) : flags;
      next_flags    = now;
      next_failed   = failed;
      next_hold     = hold;
      flags_changed = result_valid;

      // lanes whose flags match the instruction's condition
      begin
        logic [W-1:0] differ;
        differ    = (now ^ {LANES{7'd0, instr.value}}) & {LANES{7'd0, instr.care}};
        condition = ~((differ + {LANES{12'h01F}}) >> 5) & live;
      end

      if (codes_write != '0) begin
        for (int lane = 0; lane < LANES; lane++) begin
          if (codes_write[lane]) begin
            regs[RI'(R_I)][F * lane +: F]   <= 12'(codes_value[8:0]);
            regs[RI'(R_Q)][F * lane +: F]   <= 12'(codes_value[17:9]);
            regs[RI'(R_REF)][F * lane +: F] <= 12'(codes_value[23:18]);
            quarter[lane]   <= {1'b0, codes_value[24]};
            next_hold[lane] = codes_hold;
          end
        end
      end else if (restart) begin
        for (int lane = 0; lane < LANES; lane++) begin
          if (!hold[lane]) begin
            regs[RI'(R_I)][F * lane +: F]   <= 12'(RESET_CODE);
            regs[RI'(R_Q)][F * lane +: F]   <= 12'(RESET_CODE);
            regs[RI'(R_REF)][F * lane +: F] <= 12'(RESET_REF);
            quarter[lane]   <= '0;
          end
        end
        next_flags  = '0;
        next_failed = '0;
        delay       <= '0;
        deviate     <= '0;
        search_flip <= '0;
        failed_step <= {LANES{STEP_NONE}};
        flags_changed = 1'b1;
      end else begin

        // ---------------------------------------------------------------------
        // Broadcast operations
        // ---------------------------------------------------------------------
        if (execute) begin
          case (instr.op)
            OP_ALU: begin
              logic [W-1:0] a, b, total, result, written, negative, over, bounds;
              logic         subtract, is_code;
              a = (instr.srca < 5'(REGS)) ? regs[RI'(instr.srca)] : '0;
              b = instr.bimm ? {LANES{{2{instr.imm[9]}}, instr.imm}}
                             : (instr.srcb < 5'(REGS)) ? regs[RI'(instr.srcb)] : '0;
              // a step of imm codes (one for imm 0), up where F is set
              if (instr.aop == ALU_STEP) begin
                logic [W-1:0] up;
                logic [11:0]  size;
                size = (instr.imm[3:0] == 4'd0) ? 12'd1 : {8'd0, instr.imm[3:0]};
                up   = fill((now >> FLAG_F) & BIT0);
                b    = ({LANES{size}} & up) | ({LANES{-size}} & ~up);
              end
              if (instr.aop == ALU_MAC)  b = b & fill((regs[RI'(R_T)] >> instr.imm[3:0]) & BIT0);
              // arithmetic shift: the top bits of each field take its sign
              if (instr.shift != 3'd0) begin
                logic [W-1:0] keep;
                keep = {LANES{12'hFFF >> instr.shift}};
                b    = ((b >> instr.shift) & keep) | (fill((b & HIGH) >> (F - 1)) & ~keep);
              end
              subtract = (instr.aop == ALU_SUB) || (instr.aop == ALU_LT) || (instr.aop == ALU_GE);
              total    = subtract ? sub_fields(a, b) : add_fields(a, b);
              result   = (instr.aop == ALU_AVG || instr.aop == ALU_MAC) ? (((total >> 1) & LOW) | (total & HIGH))
                                                                         : total;

              case (instr.aop)
                ALU_BIT: begin
                  next_flags    = (next_flags & ~condition) | ((a >> instr.imm[3:0]) & condition);
                  flags_changed = 1'b1;
                end
                ALU_LT, ALU_GE: begin
                  logic [W-1:0] sign;
                  sign = (total >> (F - 1)) & BIT0;
                  if (instr.aop == ALU_GE) sign = ~sign & BIT0;
                  next_flags    = (next_flags & ~condition) | (sign & condition);
                  flags_changed = 1'b1;
                end
                default: begin
                  // codes clamp to their range: below zero to 0, above to
                  // the top code, and the lane's V flag is set
                  is_code = (instr.dst == R_I) || (instr.dst == R_Q) || (instr.dst == R_REF);
                  written = result;
                  if (is_code) begin
                    bounds   = (instr.dst == R_REF) ? {LANES{12'(2048 - REF_MAX - 1)}}
                                                    : {LANES{12'(2048 - CODE_MAX - 1)}};
                    negative = result & HIGH;
                    over     = ((result & LOW) + bounds) & HIGH & ~negative;
                    written  = (result & ~fill((negative | over) >> (F - 1)))
                             | (fill(over >> (F - 1)) & ((instr.dst == R_REF) ? {LANES{12'(REF_MAX)}}
                                                                             : {LANES{12'(CODE_MAX)}}));
                    next_flags    = next_flags | ((((negative | over) >> (F - 1)) & condition) << FLAG_V);
                    flags_changed = 1'b1;
                  end
                  if (instr.dst < 5'(REGS)) begin
                    logic [W-1:0] enabled;
                    enabled          = fill(condition);
                    regs[RI'(instr.dst)] <= (regs[RI'(instr.dst)] & ~enabled) | (written & enabled);
                  end
                end
              endcase
            end

            OP_FLAG: begin
              logic [W-1:0] source;
              case (instr.misc)
                FS_ZERO: source = '0;
                FS_ONE:  source = BIT0;
                FS_P:    source = now;
                FS_NP:   source = ~now;
                FS_H:    source = now >> FLAG_H;
                FS_F:    source = now >> FLAG_F;
                FS_V:    source = now >> FLAG_V;
                FS_PXF:  source = now ^ (now >> FLAG_F);
                FS_NH:   source = ~(now >> FLAG_H);
                FS_Z: begin
                  source = '0;
                  for (int lane = 0; lane < LANES; lane++)
                    source[F * lane] = result_valid ? garbled[lane] : garbled_last[lane];
                end
                default: source = '0;
              endcase
              next_flags    = (next_flags & ~(condition << instr.dst[2:0]))
                            | ((source & condition) << instr.dst[2:0]);
              flags_changed = 1'b1;
            end

            OP_LANE: begin
              for (int lane = 0; lane < LANES; lane++) begin
                if (condition[F * lane]) begin
                  case (instr.misc)
                    LOP_QSET: quarter[lane] <= instr.imm[1:0];
                    LOP_QINC: quarter[lane] <= quarter[lane] + 2'd1;
                    LOP_QDEC: quarter[lane] <= quarter[lane] - 2'd1;
                    LOP_JUP, LOP_JDOWN, LOP_QTOG: begin
                      logic signed [6:0] moved;
                      moved = 7'($signed({1'b0, delay[lane]})) + delay_change(instr.misc, quarter[lane]);
                      if (instr.misc != LOP_QTOG)  deviate[lane] <= '0;
                      if (instr.misc == LOP_JUP)   quarter[lane] <= quarter[lane] - 2'd1;
                      if (instr.misc == LOP_JDOWN) quarter[lane] <= quarter[lane] + 2'd1;
                      if (instr.misc == LOP_QTOG)  quarter[lane] <= quarter[lane] ^ 2'd1;
                      if (moved >= 7'sd0 && moved <= 7'sd32) delay[lane] <= 6'(moved);
                      else next_flags[F * lane + FLAG_V] = 1'b1;
                      flags_changed = 1'b1;
                    end
                    LOP_ETOG: quarter[lane] <= quarter[lane] ^ 2'd1;
                    LOP_HSRCH: begin
                      logic       k, mine, other;
                      logic [1:0] next_quarter, dev;
                      k     = instr.imm[2];
                      dev   = deviate[lane];
                      mine  = k ? dev[1] : dev[0];
                      other = k ? dev[0] : dev[1];
                      case (instr.imm[1:0])
                        // the edge that deviates searches on the other
                        // edge_sel, and the one that does not tries it
                        2'd0: search_flip[lane] <= mine | other;
                        // garbled: a new deviation, a failed try, or the
                        // deviation over
                        2'd1: begin
                          // with one bit at most set, the new value is the
                          // edge's bit toggled when the other is clear
                          if (!other) deviate[lane] <= dev ^ (k ? 2'b10 : 2'b01);
                          search_flip[lane] <= !mine && !other;
                        end
                        // both edges work on the other edge_sel: the lane
                        // crosses to the quarter beyond its own on the side
                        // where the first edge deviated (the upper one for
                        // a try by the lower edge); 1 to 0 moves the byte
                        // four bits, 0 to 1 four bits back, 3 to 2 and 2 to
                        // 3 not at all
                        2'd2: begin
                          search_flip[lane] <= 1'b0;
                          if (other && search_flip[lane]) begin
                            logic signed [6:0] moved;
                            logic              own;
                            // The quarter's own edge_sel, not the output,
                            // which the try still holds toggled: with the
                            // output the lane kept its edge_sel, took its
                            // other quarter, and a later jump then chose
                            // the failing edge_sel.
                            own = ^quarter[lane];
                            if (!k) next_quarter = own ? 2'd0 : 2'd2;
                            else    next_quarter = own ? 2'd3 : 2'd1;
                            moved = 7'($signed({1'b0, delay[lane]}))
                                  + ((next_quarter == 2'd0) ? -7'sd4 : (next_quarter == 2'd1) ? 7'sd4 : 7'sd0);
                            quarter[lane] <= next_quarter;
                            deviate[lane] <= '0;
                            if (moved >= 7'sd0 && moved <= 7'sd32) delay[lane] <= 6'(moved);
                            else next_flags[F * lane + FLAG_V] = 1'b1;
                            flags_changed = 1'b1;
                          end
                        end
                        default: search_flip[lane] <= 1'b0;
                      endcase
                    end
                    LOP_PSET: select_position[lane] <= mark_position;
                    LOP_GPSEL: begin
                      next_flags[F * lane + FLAG_G] = (select_position[lane] + instr.imm[1:0] == mark_position);
                      flags_changed = 1'b1;
                    end
                    LOP_FAIL: begin
                      next_failed[lane]  = 1'b1;
                      failed_step[lane] <= step;
                    end
                    default: ;
                  endcase
                end
              end
            end

            default: ;
          endcase
        end

        // ---------------------------------------------------------------------
        // Measurements, jumps and sums
        // ---------------------------------------------------------------------
        if (result_valid) begin
          garbled_last <= garbled;
          if (auto_edge && |(garbled & active & ~hold)) begin
            for (int lane = 0; lane < LANES; lane++) begin
              if (garbled[lane] && active[lane] && !hold[lane]) quarter[lane] <= quarter[lane] ^ 2'd1;
            end
          end
        end

        if (decide) any_match <= |condition;

        if (sum_start) begin
          logic signed [13:0] total;
          logic [4:0]         members;
          total   = '0;
          members = '0;
          for (int lane = 0; lane < LANES; lane++) begin
            if (condition[F * lane]) begin
              total   = total + 14'($signed(regs[RI'(instr.srca)][F * lane +: F]));
              members = members + 5'd1;
            end
          end
          lane_sum   <= total;
          lane_count <= members;
        end

        // ---------------------------------------------------------------------
        // Alignment, time-outs and slot checks
        // ---------------------------------------------------------------------
        if (align_load) begin
          for (int lane = 0; lane < LANES; lane++) begin
            if (active[lane] && !hold[lane]) begin
              if (align_ok[lane]) begin
                delay[lane] <= align_delay[lane];
              end else begin
                next_failed[lane]  = 1'b1;
                failed_step[lane] <= step;
              end
            end
          end
        end

        if (timeout_fail) begin
          for (int lane = 0; lane < LANES; lane++) begin
            if (live[F * lane] && now[F * lane + FLAG_G] && !now[F * lane + FLAG_H]
                && !now[F * lane + FLAG_V]) begin
              next_failed[lane]  = 1'b1;
              failed_step[lane] <= step;
            end
          end
        end

        if (slot_fail != '0) begin
          for (int lane = 0; lane < LANES; lane++) begin
            if (slot_fail[lane] && active[lane]) begin
              next_failed[lane]  = 1'b1;
              failed_step[lane] <= step;
            end
          end
        end
      end

      // ---------------------------------------------------------------------
      // Lane summaries, only when something they depend on changed
      // ---------------------------------------------------------------------
      begin
        logic [W-1:0] next_live;
        next_live = live;
        flags    <= next_flags;
        if (next_failed != failed || next_hold != hold || mask != mask_seen) begin
          next_live     = widen(~next_failed & ~mask & ~next_hold);
          failed       <= next_failed;
          hold         <= next_hold;
          mask_seen    <= mask;
          live         <= next_live;
          flags_changed = 1'b1;
        end
        if (flags_changed) begin
          any_searching <= |(next_live & (next_flags >> FLAG_G) & ~(next_flags >> FLAG_H)
                             & ~(next_flags >> FLAG_V));
        end
      end
    end
  end

endmodule
