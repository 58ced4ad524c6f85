// =============================================================================
// loop_top.sv  one port looped through the lane stand-in, for tests
// =============================================================================

`timescale 1ps / 1ps

module loop_top #(
  parameter int LANES = 4
) ();

  logic clk320 = 1'b0;
  logic rst_n  = 1'b0;

  always #1562 clk320 = ~clk320;

  logic                   psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [11:0]            paddr = '0;
  logic [31:0]            pwdata = '0;
  logic [31:0]            prdata;
  logic                   pready, pslverr;
  logic [LANES-1:0][31:0] tx_words;

  logic                   word_strobe, tx_ready, trained;
  logic [LANES-1:0][31:0] rx_words;
  logic [LANES-1:0]       rx_valid, edge_sel, lane_failed;
  logic [LANES-1:0][7:0]  tx_bytes, rx_bytes;
  logic [LANES-1:0][5:0]  ref_codes;
  logic [LANES-1:0][8:0]  i_codes, q_codes;
  logic [5:0]             clock_ref_i, clock_ref_q;
  logic                   sb_req, sb_ack;
  logic [7:0]             sb_msg;

  // sideband looped through wires a few cycles long
  logic [7:0]             req_line = '0, ack_line = '0;
  logic [7:0][7:0]        msg_line = '0;

  always @(posedge clk320) begin
    req_line <= {req_line[6:0], sb_req};
    ack_line <= {ack_line[6:0], sb_ack};
    msg_line <= {msg_line[6:0], sb_msg};
  end

  wadiq_port #(.LANES(LANES)) port (
    .clk320(clk320), .rst_n(rst_n),
    .word_strobe(word_strobe), .tx_words(tx_words), .tx_ready(tx_ready), .rx_words(rx_words),
    .rx_valid(rx_valid), .tx_bytes(tx_bytes), .rxclk320(clk320), .rx_bytes(rx_bytes),
    .ref_codes(ref_codes), .i_codes(i_codes), .q_codes(q_codes), .edge_sel(edge_sel),
    .clock_ref_i(clock_ref_i), .clock_ref_q(clock_ref_q),
    .sb_req_out(sb_req), .sb_msg_out(sb_msg), .sb_ack_in(ack_line[7]),
    .sb_req_in(req_line[7]), .sb_msg_in(msg_line[7]), .sb_ack_out(sb_ack),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
    .pready(pready), .pslverr(pslverr), .trained(trained), .lane_failed(lane_failed)
  );

  link_standin #(.LANES(LANES)) link (
    .clk(clk320), .tx_bytes(tx_bytes), .ref_codes(ref_codes), .i_codes(i_codes), .q_codes(q_codes),
    .clock_ref_i(clock_ref_i), .clock_ref_q(clock_ref_q), .rx_bytes(rx_bytes)
  );

  // ---------------------------------------------------------------------------
  // User words: the same xorshift sequence a lane on both sides
  // ---------------------------------------------------------------------------
  function automatic logic [31:0] following(input logic [31:0] x);
    logic [31:0] y;
    y = x ^ (x << 13);
    y = y ^ (y >> 17);
    return y ^ (y << 5);
  endfunction

  int bursts = 0;

  always @(posedge clk320) if (port.slots.burst_start) bursts <= bursts + 1;

  // hand-off searches while tracking (a deviating edge or a search on the
  // other edge_sel): the stand-in hands off on either edge_sel, so there
  // must be none
  int handoff_moves = 0;

  always @(posedge clk320)
    if (port.sequencer.step == wadiq_pkg::STEP_TRACK && (port.lanes.deviate != '0 || port.lanes.search_flip != '0))
      handoff_moves <= handoff_moves + 1;

  // measurements given up for too few burst words left
  int lates = 0;

  always @(posedge clk320)
    if (port.sequencer.state == port.sequencer.S_RUN && port.sequencer.late_measure) lates <= lates + 1;

  // tracking bursts the program ended, and the line of the last
  int   bends = 0;
  logic bend_line = 1'b0;

  always @(posedge clk320)
    if (port.sequencer.state == port.sequencer.S_RUN && port.sequencer.instr.op == wadiq_pkg::OP_BEND) begin
      bends     <= bends + 1;
      bend_line <= port.sequencer.call.q_line;
    end

  // the latest slot position at which a burst measurement took a byte
  int last_measured = 0;

  always @(posedge clk320)
    if (port.sequencer.meas_accumulate && port.slots.burst && int'(port.slots.position) > last_measured)
      last_measured <= int'(port.slots.position);

  for (genvar lane = 0; lane < LANES; lane++) begin : gen_words
    logic [31:0] sent = 32'h1357_9BDF + lane, expected = 32'h1357_9BDF + lane;
    int          received = 0, wrong = 0;

    assign tx_words[lane] = sent;

    always @(posedge clk320) begin
      if (word_strobe && tx_ready) sent <= following(sent);
      if (word_strobe && rx_valid[lane]) begin
        // the first word seen fixes where the receiver is in the sequence
        if (received == 0) begin
          logic [31:0] probe;
          probe = 32'h1357_9BDF + lane;
          for (int step = 0; step < 4096 && probe != rx_words[lane]; step++) probe = following(probe);
          expected <= following(probe);
          if (probe != rx_words[lane]) wrong <= wrong + 1;
        end else begin
          if (rx_words[lane] != expected) wrong <= wrong + 1;
          expected <= following(expected);
        end
        received <= received + 1;
      end
    end
  end

endmodule
