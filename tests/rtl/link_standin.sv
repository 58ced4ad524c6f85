// =============================================================================
// link_standin.sv  behavioural lane stand-in for the logic tests
// =============================================================================

// Not a model of the circuits: just enough timing for training and tracking
// to act on, cheap enough to run tens of thousands of cycles. Time is in
// 1/16 ps, the step of a code in 1/256 ps. Sampler k of a lane samples at
//   ph0 = base + I step,  ph1 = base + UI + Q step + q_skew,
//   ph2 = ph0 + 2 UI + duty_i,  ph3 = ph1 + 2 UI + duty_q,
// with duty = 3 ps per clock-reference code away from the lane's zero, and
// takes the transmitted bit under that instant. Within MARGIN of a bit
// boundary it reads the bit inverted, so that every window's edges are
// exact. A one reads as a one below the lane's reference limit; a zero
// always reads as a zero.

module link_standin #(
  parameter int LANES = 4
) (
  input  logic                   clk,
  input  logic [LANES-1:0][7:0]  tx_bytes,
  input  logic [LANES-1:0][5:0]  ref_codes,
  input  logic [LANES-1:0][8:0]  i_codes,
  input  logic [LANES-1:0][8:0]  q_codes,
  input  logic [5:0]             clock_ref_i,
  input  logic [5:0]             clock_ref_q,
  output logic [LANES-1:0][7:0]  rx_bytes
);

  localparam int UI       = 390 * 16;
  localparam int MARGIN   = 8 * 16;
  localparam int LATENCY  = 48;       // bits from sent to received at instant 0

  // set from the test (the drift of the environment)
  int step        = 512;              // 1/256 ps per code
  int duty_zero_i = 22;
  int duty_zero_q = 17;

  function automatic int floor_div(input int value, input int by);
    return (value >= 0) ? value / by : -((-value + by - 1) / by);
  endfunction

  for (genvar lane = 0; lane < LANES; lane++) begin : gen_lane
    int           base    = (37 * lane % 11) * 16 * 3;   // set from the test
    int           q_skew  = 0;
    int           ref_top = 38 + lane % 3;
    logic [127:0] history;            // bit a: sent a bits before the newest
    logic [7:0]   clean;
    int           age [8];
    logic [63:0]  seen = '1;

    // where each byte bit is sampled, worked out again when a code moves
    always @(posedge clk) begin
      logic [63:0] now;
      logic [127:0] next;
      now = {i_codes[lane], q_codes[lane], clock_ref_i, clock_ref_q, 10'(step), 6'(base), 6'(q_skew), 9'd0};
      if (now !== seen) begin
        seen <= now;
        for (int j = 0; j < 8; j++) begin
          int instant, whole, part;
          case (j % 4)
            0: instant = base + int'(i_codes[lane]) * step / 16;
            1: instant = base + UI + int'(q_codes[lane]) * step / 16 + q_skew;
            2: instant = base + int'(i_codes[lane]) * step / 16 + 2 * UI - (int'(clock_ref_i) - duty_zero_i) * 48;
            default: instant = base + UI + int'(q_codes[lane]) * step / 16 + q_skew + 2 * UI
                               - (int'(clock_ref_q) - duty_zero_q) * 48;
          endcase
          instant  = instant + (j / 4) * 4 * UI - j * UI;
          whole    = floor_div(instant, UI);
          part     = instant - whole * UI;
          age[j]   = LATENCY - j - whole;
          clean[j] = (part >= MARGIN) && (part <= UI - MARGIN);
        end
      end
      next = {history[119:0], tx_bytes[lane][0], tx_bytes[lane][1], tx_bytes[lane][2], tx_bytes[lane][3],
              tx_bytes[lane][4], tx_bytes[lane][5], tx_bytes[lane][6], tx_bytes[lane][7]};
      history <= next;
      rx_bytes[lane] <= ({next[age[7]], next[age[6]], next[age[5]], next[age[4]],
                          next[age[3]], next[age[2]], next[age[1]], next[age[0]]} ^ ~clean)
                        & {8{int'(ref_codes[lane]) < ref_top}};
    end
  end

endmodule
