// =============================================================================
// wadiq_logic_tb.sv  port dies joined through the lane model
// =============================================================================

`timescale 1ps / 1ps

module wadiq_logic_tb #(
  parameter int LANES          = 16,
  parameter int BATCH          = 8,         // byte cycles per call of the model
  parameter bit LOOP           = 1'b0,      // die B alone, its transmitter feeding its receiver
  // sideband wire delays in ps (clk320 is 3125 ps)
  parameter int SB_REQ_PS      = 131_250,
  parameter int SB_ACK_PS      = 157_500,
  parameter int SB_MSG_PS      = 90_000,    // bit k adds k * SB_MSG_SKEW_PS
  parameter int SB_MSG_SKEW_PS = 2_500
) ();

  // ---------------------------------------------------------------------------
  // Bench drives (written from cocotb)
  // ---------------------------------------------------------------------------
  logic clk320_a       = 1'b0;
  logic clk320_b       = 1'b0;
  logic rxclk_free_a   = 1'b0;
  logic rxclk_free_b   = 1'b0;
  logic rst_n_a        = 1'b0;
  logic rst_n_b        = 1'b0;
  logic rx_run_b       = 1'b1;
  logic rx_toggle_b    = 1'b0;
  logic [BATCH*LANES*8-1:0] rx_batch_b = '0;

  logic        psel_a = 1'b0, penable_a = 1'b0, pwrite_a = 1'b0;
  logic [11:0] paddr_a = '0;
  logic [31:0] pwdata_a = '0;
  logic        psel_b = 1'b0, penable_b = 1'b0, pwrite_b = 1'b0;
  logic [11:0] paddr_b = '0;
  logic [31:0] pwdata_b = '0;

  // ---------------------------------------------------------------------------
  // Die outputs
  // ---------------------------------------------------------------------------
  logic                   word_strobe_a, word_strobe_b;
  logic                   tx_ready_a, tx_ready_b;
  logic [LANES-1:0][31:0] rx_words_a, rx_words_b;
  logic [LANES-1:0]       rx_valid_a, rx_valid_b;
  logic [LANES-1:0][7:0]  tx_bytes_a, tx_bytes_b;
  logic [LANES-1:0][5:0]  ref_codes_a, ref_codes_b;
  logic [LANES-1:0][8:0]  i_codes_a, i_codes_b;
  logic [LANES-1:0][8:0]  q_codes_a, q_codes_b;
  logic [LANES-1:0]       edge_sel_a, edge_sel_b;
  logic [5:0]             clock_ref_i_a, clock_ref_i_b;
  logic [5:0]             clock_ref_q_a, clock_ref_q_b;
  logic                   sb_req_a, sb_req_b, sb_ack_a, sb_ack_b;
  logic [7:0]             sb_msg_a, sb_msg_b;
  logic [31:0]            prdata_a, prdata_b;
  logic                   pready_a, pready_b, pslverr_a, pslverr_b;
  logic                   trained_a, trained_b;
  logic [LANES-1:0]       lane_failed_a, lane_failed_b;

  // ---------------------------------------------------------------------------
  // Transmitting die: A, or B itself when looped
  // ---------------------------------------------------------------------------
  logic                  tx_clk, tx_rst_n, tx_strobe, tx_ready;
  logic [LANES-1:0][7:0] tx_bytes;

  assign tx_clk    = LOOP ? clk320_b      : clk320_a;
  assign tx_rst_n  = LOOP ? rst_n_b       : rst_n_a;
  assign tx_strobe = LOOP ? word_strobe_b : word_strobe_a;
  assign tx_ready  = LOOP ? tx_ready_b    : tx_ready_a;
  assign tx_bytes  = LOOP ? tx_bytes_b    : tx_bytes_a;

  // ---------------------------------------------------------------------------
  // Sideband wires between the dies
  // ---------------------------------------------------------------------------
  // Transport delays, so every edge arrives however close it follows the
  // last one. The message bits are skewed against each other and reach the
  // far die ahead of req. Looped, die B's requester talks to its own
  // responder through the same wires.
  logic       sb_req_to_a = 1'b0, sb_req_to_b = 1'b0;
  logic       sb_ack_to_a = 1'b0, sb_ack_to_b = 1'b0;
  logic [7:0] sb_msg_to_a = '0,   sb_msg_to_b = '0;
  logic       sb_req_for_b, sb_ack_for_b;
  logic [7:0] sb_msg_for_b;

  assign sb_req_for_b = LOOP ? sb_req_b : sb_req_a;
  assign sb_ack_for_b = LOOP ? sb_ack_b : sb_ack_a;
  assign sb_msg_for_b = LOOP ? sb_msg_b : sb_msg_a;

  always @(sb_req_b)     sb_req_to_a <= #(SB_REQ_PS) sb_req_b;
  always @(sb_req_for_b) sb_req_to_b <= #(SB_REQ_PS) sb_req_for_b;
  always @(sb_ack_for_b) sb_ack_to_b <= #(SB_ACK_PS) sb_ack_for_b;
  always @(sb_ack_b)     sb_ack_to_a <= #(SB_ACK_PS) sb_ack_b;

  for (genvar k = 0; k < 8; k++) begin : msg_wire
    always @(sb_msg_b[k])     sb_msg_to_a[k] <= #(SB_MSG_PS + k * SB_MSG_SKEW_PS) sb_msg_b[k];
    always @(sb_msg_for_b[k]) sb_msg_to_b[k] <= #(SB_MSG_PS + k * SB_MSG_SKEW_PS) sb_msg_for_b[k];
  end

  // ---------------------------------------------------------------------------
  // Receive clocks
  // ---------------------------------------------------------------------------
  // Die B's rxclk320 stops while the model's received I clock has no edges.
  // The enable is latched while the clock is low, so no pulse is cut short.
  logic rx_run_latched = 1'b1;
  always @(rxclk_free_b or rx_run_b) if (!rxclk_free_b) rx_run_latched <= rx_run_b;

  logic rxclk320_b;
  assign rxclk320_b = rxclk_free_b & rx_run_latched;

  // ---------------------------------------------------------------------------
  // Received bytes into die B
  // ---------------------------------------------------------------------------
  // Each batch written by the bench is played from the first rxclk320 edge
  // after its toggle, one byte a cycle, lane 0 in the low bits.
  logic [BATCH*LANES*8-1:0] rx_play = '0;
  logic [$clog2(BATCH):0]   rx_slot = '0;
  logic                     rx_toggle_seen = 1'b0;
  logic [LANES-1:0][7:0]    rx_bytes_b = '0;

  always @(posedge rxclk320_b) begin
    if (rx_toggle_b != rx_toggle_seen) begin
      rx_toggle_seen <= rx_toggle_b;
      rx_play        <= rx_batch_b;
      rx_bytes_b     <= rx_batch_b[0 +: LANES*8];
      rx_slot        <= 1;
    end else if (rx_slot < BATCH) begin
      rx_bytes_b <= rx_play[rx_slot*LANES*8 +: LANES*8];
      rx_slot    <= rx_slot + 1;
    end
  end

  // ---------------------------------------------------------------------------
  // Transmitted bytes
  // ---------------------------------------------------------------------------
  // Bytes shift in from the top, so a closed batch holds its first cycle in
  // the low bits. The tick rises half a cycle after a batch closes, and the
  // bench reads the batch and writes the next received one while it is still.
  logic [BATCH*LANES*8-1:0] tx_batch = '0;
  logic [$clog2(BATCH)-1:0] tx_slot = '0;
  logic                     tx_closed = 1'b0;
  logic                     tick = 1'b0;

  always @(posedge tx_clk) begin
    tx_batch  <= {tx_bytes, tx_batch[BATCH*LANES*8-1:LANES*8]};
    tx_slot   <= tx_slot + 1'b1;
    tx_closed <= (tx_slot == BATCH - 1);
  end

  always @(negedge tx_clk) tick <= tx_closed;

  // ---------------------------------------------------------------------------
  // User words
  // ---------------------------------------------------------------------------
  // The transmitting die's words step through a Weyl sequence on all lanes
  // at once, each lane a 32-bit slice of the sum. A single wide add keeps
  // Icarus fast, where per-lane shifts and loops cost tens of microseconds a
  // cycle.
  localparam logic [511:0] WORD_SEED =
    512'h03fa615be475825f_9b0046545a8c9e96_9048a33f39f5dc3a_4b38a5a68e7a84d2_630c5b09ffdde052_4a3d391c1852180f_f450609e890f6f48_16fb68039b8b425b;
  localparam logic [511:0] WORD_STEP =
    512'h41301459cac816ea_8c15160f794d6908_bda356c3f932e395_f78b9d1d2dfe7221_3c2df864ff2e055e_4ef87c1dba566121_0630377b8acfaeec_29c96baf9a5fae07;

  logic [LANES-1:0][31:0] user_words;
  logic [31:0]            words_taken;

  always @(posedge tx_clk or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      user_words  <= WORD_SEED[LANES*32-1:0];
      words_taken <= '0;
    end else if (tx_strobe && tx_ready) begin
      user_words  <= user_words + WORD_STEP[LANES*32-1:0];
      words_taken <= words_taken + 1;
    end
  end

  // Die B's received words, newest first, four strobes deep
  logic [3:0][LANES*33-1:0] rx_log = '0;
  logic [31:0]              rx_logged;

  always @(posedge clk320_b or negedge rst_n_b) begin
    if (!rst_n_b) begin
      rx_logged <= '0;
    end else if (word_strobe_b) begin
      rx_log    <= {rx_log[2:0], rx_valid_b, rx_words_b};
      rx_logged <= rx_logged + 1;
    end
  end

  // ---------------------------------------------------------------------------
  // Observation of die B, one vector for the bench
  // ---------------------------------------------------------------------------
  logic [LANES*(6+9+9+1)+12-1:0] controls_b;
  logic [2*LANES+2-1:0]          status_b;

  assign controls_b = {clock_ref_q_b, clock_ref_i_b, edge_sel_b, q_codes_b, i_codes_b, ref_codes_b};
  assign status_b   = {tx_ready, trained_b, rx_valid_b, lane_failed_b};

  // ---------------------------------------------------------------------------
  // Dies
  // ---------------------------------------------------------------------------
  // Die A's receiver is left without data: the bench closes one direction.
  if (!LOOP) begin : side_a
    wadiq_port #(.LANES(LANES)) die (
      .clk320      (clk320_a),
      .rst_n       (rst_n_a),
      .word_strobe (word_strobe_a),
      .tx_words    (user_words),
      .tx_ready    (tx_ready_a),
      .rx_words    (rx_words_a),
      .rx_valid    (rx_valid_a),
      .tx_bytes    (tx_bytes_a),
      .rxclk320    (rxclk_free_a),
      .rx_bytes    ('0),
      .ref_codes   (ref_codes_a),
      .i_codes     (i_codes_a),
      .q_codes     (q_codes_a),
      .edge_sel    (edge_sel_a),
      .clock_ref_i (clock_ref_i_a),
      .clock_ref_q (clock_ref_q_a),
      .sb_req_out  (sb_req_a),
      .sb_msg_out  (sb_msg_a),
      .sb_ack_in   (sb_ack_to_a),
      .sb_req_in   (sb_req_to_a),
      .sb_msg_in   (sb_msg_to_a),
      .sb_ack_out  (sb_ack_a),
      .psel        (psel_a),
      .penable     (penable_a),
      .pwrite      (pwrite_a),
      .paddr       (paddr_a),
      .pwdata      (pwdata_a),
      .prdata      (prdata_a),
      .pready      (pready_a),
      .pslverr     (pslverr_a),
      .trained     (trained_a),
      .lane_failed (lane_failed_a)
    );
  end

  wadiq_port #(.LANES(LANES)) die_b (
    .clk320      (clk320_b),
    .rst_n       (rst_n_b),
    .word_strobe (word_strobe_b),
    .tx_words    (LOOP ? user_words : '0),
    .tx_ready    (tx_ready_b),
    .rx_words    (rx_words_b),
    .rx_valid    (rx_valid_b),
    .tx_bytes    (tx_bytes_b),
    .rxclk320    (rxclk320_b),
    .rx_bytes    (rx_bytes_b),
    .ref_codes   (ref_codes_b),
    .i_codes     (i_codes_b),
    .q_codes     (q_codes_b),
    .edge_sel    (edge_sel_b),
    .clock_ref_i (clock_ref_i_b),
    .clock_ref_q (clock_ref_q_b),
    .sb_req_out  (sb_req_b),
    .sb_msg_out  (sb_msg_b),
    .sb_ack_in   (sb_ack_to_b),
    .sb_req_in   (sb_req_to_b),
    .sb_msg_in   (sb_msg_to_b),
    .sb_ack_out  (sb_ack_b),
    .psel        (psel_b),
    .penable     (penable_b),
    .pwrite      (pwrite_b),
    .paddr       (paddr_b),
    .pwdata      (pwdata_b),
    .prdata      (prdata_b),
    .pready      (pready_b),
    .pslverr     (pslverr_b),
    .trained     (trained_b),
    .lane_failed (lane_failed_b)
  );

endmodule
