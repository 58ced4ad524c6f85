// =============================================================================
// wadiq_rx.sv  receive words, PRBS checks and measurements of all lanes
// =============================================================================

module wadiq_rx
  import wadiq_pkg::*;
#(
  parameter int LANES = 16
) (
  input  logic                   clk320,
  input  logic                   rst_n,
  input  logic [1:0]             phase,
  input  logic [LANES-1:0][7:0]  raw,            // from the elastic buffer

  // alignment
  input  logic                   words_on,
  input  logic                   search,         // marker compare in every cycle
  input  logic [2:0]             search_shift,
  input  logic [LANES-1:0][5:0]  delay,          // lambda, bits
  input  logic [1:0]             common,         // bytes, all lanes
  output logic [LANES-1:0][31:0] words,
  output logic [LANES-1:0]       is_marker,
  output logic [LANES-1:0]       is_idle,

  // measurement
  input  logic                   meas_clear,
  input  logic                   meas_accumulate,
  input  logic                   meas_done,
  input  logic [2:0]             kind,
  input  logic [3:0]             select,
  input  logic [2:0]             shift,          // window of 4 << shift bytes
  input  logic [1:0]             pattern_kind,   // 1 runs, 2 period of four bits, 3 PRBS
  input  logic                   count_enable,
  input  logic                   locked_check,
  input  logic [LANES-1:0]       clear_count,
  output logic                   result_valid,
  output logic [LANES-1:0]       outcome,
  output logic [LANES-1:0]       garbled,
  output logic [LANES-1:0][15:0] error_counts
);

  // Each lane is one byte of a vector (lane 0 lowest), and per-lane arithmetic
  // is done on the whole vector with masks that stop carries and shifts at
  // the byte boundaries. An event-driven simulator then evaluates a few wide
  // operations a cycle rather than one process a lane.
  localparam int W = 8 * LANES;

  localparam logic [W-1:0] BIT0   = {LANES{8'h01}};
  localparam logic [W-1:0] BIT7   = {LANES{8'h80}};
  localparam logic [W-1:0] NIBLO  = {LANES{8'h0F}};
  localparam logic [W-1:0] NIBHI  = {LANES{8'hF0}};
  localparam logic [W-1:0] LOW7   = {LANES{8'h7F}};
  localparam logic [W-1:0] LOW6   = {LANES{8'h3F}};

  // per-lane flags from the top bit of each byte
  function automatic logic [LANES-1:0] top_bits(input logic [W-1:0] value);
    logic [LANES-1:0] bits;
    for (int lane = 0; lane < LANES; lane++) bits[lane] = value[8 * lane + 7];
    return bits;
  endfunction

  // ---------------------------------------------------------------------------
  // Byte history
  // ---------------------------------------------------------------------------
  // rows[pointer - n] holds the byte n cycles old (n = 1 to 4); the entry at
  // the pointer is the oldest until this cycle's byte replaces it.
  logic [W-1:0] rows [4];
  logic [1:0]   pointer;
  logic [W-1:0] delayed;

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      for (int age = 0; age < 4; age++) rows[age] <= '0;
      pointer <= '0;
      delayed <= '0;
    end else begin
      rows[pointer] <= raw;
      pointer       <= pointer + 2'd1;
      if (words_on) delayed <= (common == 2'd0) ? raw : rows[pointer - common];
    end
  end

  // ---------------------------------------------------------------------------
  // Words
  // ---------------------------------------------------------------------------
  // Every lane shifts the commonly delayed byte into a 64-bit window, newest
  // bit on top. The word with a delay of lambda bits is taken from the window
  // in the last cycle of the word, so that it is registered on the strobe;
  // the marker search takes one at the trial shift in every cycle.
  logic take;

  assign take = words_on && (search || phase == 2'd3);

  for (genvar lane = 0; lane < LANES; lane++) begin : gen_lane
    logic [55:0] window;

    always_ff @(posedge clk320 or negedge rst_n) begin
      if (!rst_n) begin
        window          <= '0;
        words[lane]     <= '0;
        is_marker[lane] <= 1'b0;
        is_idle[lane]   <= 1'b0;
      end else if (words_on) begin
        logic [63:0] next;
        logic [31:0] word;
        next   = {delayed[8 * lane +: 8], window};
        window <= next[63:8];
        if (take) begin
          word            = 32'(next >> (6'd32 - (search ? {3'd0, search_shift} : delay[lane])));
          words[lane]     <= word;
          is_marker[lane] <= (word == MARKER);
          is_idle[lane]   <= (word == SLOT_IDLE);
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // PRBS-7 checks
  // ---------------------------------------------------------------------------
  // Every fourth bit of PRBS-7 is PRBS-7 again, so each sampler's own stream
  // obeys y[n] = y[n-6] ^ y[n-7] and an error stays with its sampler. Byte
  // bit s is sampler s's older bit, bit s + 4 its newer one. The locked
  // checker instead predicts each byte from the last predicted one and
  // counts a single wrong bit once.
  logic [W-1:0] predicted;

  function automatic logic [W-1:0] self_check(input logic [W-1:0] now, input logic [W-1:0] three,
                                               input logic [W-1:0] four);
    return now ^ three ^ (((three << 4) & NIBHI) | ((four >> 4) & NIBLO));
  endfunction

  // PRBS-7 byte after byte last: bit j is last[j + 2] ^ last[j + 1] for
  // j < 6, bit 6 last[7] ^ last[2] ^ last[1], bit 7 last[3] ^ last[1]
  function automatic logic [W-1:0] prbs_next(input logic [W-1:0] last);
    return (((last >> 2) ^ (last >> 1)) & LOW6)
         | (((last >> 1) ^ (last << 4) ^ (last << 5)) & {LANES{8'h40}})
         | (((last << 4) ^ (last << 6)) & BIT7);
  endfunction

  // Edge searches of one line, the other line held in its window. Below the
  // line's lower window edge its samplers read the bit before their own, so
  // the byte breaks the PRBS-7 recurrence of the whole stream (LOW). Above
  // its upper edge they read the bit that the other line's next sampler
  // reads, so those pairs agree in every byte, and inside the window they
  // differ in about half the bytes (HIGH). Both flags are steps at the edge
  // whatever the eye, while a self-synchronised flag there needs a rare
  // pattern: where the eye is nearly a whole UI a sampler errs on one code
  // in a few percent of its bits, so edge searches missed it.
  function automatic logic [W-1:0] out_of_order(input logic [W-1:0] now, input logic [W-1:0] last);
    return now ^ (((now << 6) & {LANES{8'hC0}}) | ((last >> 2) & LOW6))
               ^ (((now << 7) & BIT7) | ((last >> 1) & LOW7));
  endfunction

  function automatic logic [W-1:0] not_late(input logic [W-1:0] now, input logic [W-1:0] last,
                                            input logic q_line);
    if (q_line) return ((now ^ (now >> 1)) & {LANES{8'h2A}}) | ((now ^ (last >> 7)) & BIT0);
    return (now ^ (now >> 1)) & {LANES{8'h55}};
  endfunction

  // ---------------------------------------------------------------------------
  // Measurement windows
  // ---------------------------------------------------------------------------
  // tally: one byte a lane, counting what the measurement kind asks for;
  // odd: bytes that the training pattern cannot make (a hand-off fault);
  // wrong: bit errors for the lane error counters, 16 bits a lane in two
  // vectors (even and odd lanes).
  logic [W-1:0] tally;
  logic [W-1:0] odd;
  logic [W-1:0] wrong_even;
  logic [W-1:0] wrong_odd;

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      tally        <= '0;
      odd          <= '0;
      wrong_even   <= '0;
      wrong_odd    <= '0;
      predicted    <= '0;
      result_valid <= 1'b0;
      outcome      <= '0;
      garbled      <= '0;
      error_counts <= '0;
    end else begin
      result_valid <= 1'b0;

      if (meas_clear) begin
        tally      <= '0;
        odd        <= '0;
        wrong_even <= '0;
        wrong_odd  <= '0;
        predicted  <= raw;
      end else if (meas_accumulate) begin
        logic [W-1:0] last, three, four, errors, add, bits, steps, flagged;
        logic [1:0]   sampler;
        logic         flags;
        last    = rows[pointer - 2'd1];
        three   = rows[pointer - 2'd3];
        four    = rows[pointer];
        errors  = '0;
        sampler = select[1:0];
        flags   = kind == MEAS_ERR || kind == MEAS_LOW || kind == MEAS_HIGH;
        if (flags || pattern_kind == 2'd3 || count_enable) errors = self_check(raw, three, four);

        case (kind)
          MEAS_SAMPLE: add = ((raw >> sampler) & BIT0) + ((raw >> (3'd4 + {1'b0, sampler})) & BIT0);
          MEAS_ONES, MEAS_ZEROS: begin
            bits = (kind == MEAS_ONES) ? raw : ~raw;
            bits = bits & (bits >> 4);
            bits = bits & (bits >> 2);
            add  = bits & (bits >> 1) & BIT0;
          end
          MEAS_LOW:  add = (errors & {LANES{select, select}}) | out_of_order(raw, last);
          MEAS_HIGH: add = (errors & {LANES{select, select}}) | not_late(raw, last, select[1]);
          default:   add = errors & {LANES{select, select}};
        endcase
        tally <= flags ? (tally | add) : (tally + add);

        // two transitions in a run byte, two samplers changing within a
        // period of four bits, or three samplers off PRBS
        case (pattern_kind)
          2'd1:    steps = (raw ^ (raw >> 1)) & LOW7;
          2'd2:    steps = (raw ^ (raw >> 4)) & NIBLO;
          2'd3: begin
            flagged = (errors | (errors >> 4)) & NIBLO;
            steps   = (flagged & {LANES{8'h05}}) + ((flagged >> 1) & {LANES{8'h05}});
            steps   = (steps & {LANES{8'h03}}) + ((steps >> 2) & {LANES{8'h03}});
            steps   = ((steps + {LANES{8'h01}}) >> 2) & BIT0;
          end
          default: steps = '0;
        endcase
        if (pattern_kind == 2'd1 || pattern_kind == 2'd2) begin
          steps = steps & ((steps | BIT7) - BIT0);
          steps = steps | (steps >> 4);
          steps = steps | (steps >> 2);
          steps = (steps | (steps >> 1)) & BIT0;
        end
        if (pattern_kind != 2'd0) odd <= odd + steps;

        // bit errors, counted per byte
        if (count_enable) begin
          logic [W-1:0] expected, count;
          expected  = prbs_next(predicted);
          predicted <= locked_check ? expected : raw;
          count = locked_check ? (raw ^ expected) : errors;
          count = count - ((count >> 1) & {LANES{8'h55}});
          count = (count & {LANES{8'h33}}) + ((count >> 2) & {LANES{8'h33}});
          count = (count + (count >> 4)) & NIBLO;
          wrong_even <= wrong_even + (count & {(LANES / 2){16'h00FF}});
          wrong_odd  <= wrong_odd + ((count >> 8) & {(LANES / 2){16'h00FF}});
        end
      end

      // outcome of the window: more ones than zeros on the sampler, enough
      // all-ones or all-zeros bytes, or any error flagged; and more than a
      // quarter of the bytes odd
      if (meas_done) begin
        logic [W-1:0] judged;
        logic [7:0]   limit;
        case (kind)
          MEAS_SAMPLE: judged = tally + {LANES{8'd127 - (8'd4 << shift)}};
          MEAS_ONES, MEAS_ZEROS: judged = tally + {LANES{8'd128 - (8'd1 << shift)}};
          default: begin
            judged = tally | (tally << 4);
            judged = judged | (judged << 2);
            judged = judged | (judged << 1);
          end
        endcase
        limit        = 8'd127 - (8'd1 << shift);
        outcome      <= top_bits(judged);
        garbled      <= top_bits(odd + {LANES{limit}});
        result_valid <= 1'b1;
        if (count_enable || |wrong_even || |wrong_odd) begin
          for (int lane = 0; lane < LANES; lane++) begin
            logic [16:0] total;
            total = {1'b0, error_counts[lane]}
                  + 17'((lane % 2 == 0) ? wrong_even[16 * (lane / 2) +: 16] : wrong_odd[16 * (lane / 2) +: 16]);
            error_counts[lane] <= total[16] ? 16'hFFFF : total[15:0];
          end
        end
      end

      if (|clear_count) begin
        for (int lane = 0; lane < LANES; lane++) begin
          if (clear_count[lane]) error_counts[lane] <= '0;
        end
      end
    end
  end

endmodule
