// =============================================================================
// serdes_top.sv  transmit and receive paths of two lanes, for tests
// =============================================================================

module serdes_top
  import wadiq_pkg::*;
(
  input  logic             clk320,
  input  logic             rst_n,
  input  logic             request,
  input  logic [7:0]       message,
  output logic             served,
  input  logic [1:0][31:0] tx_words,
  output logic             tx_ready,
  output logic [1:0][7:0]  tx_bytes,
  output logic [1:0]       phase,
  input  logic [1:0][7:0]  raw,
  input  logic [1:0][5:0]  delay,
  input  logic [1:0]       common,
  output logic [1:0][31:0] words,
  output logic [1:0]       is_marker,
  output logic [1:0]       is_idle
);

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) phase <= '0;
    else        phase <= phase + 2'd1;
  end

  wadiq_tx #(.LANES(2)) transmit (
    .clk320(clk320), .rst_n(rst_n), .phase(phase), .interval(16'd4096),
    .request(request), .message(message), .served(served),
    .tx_words(tx_words), .tx_ready(tx_ready), .tx_bytes(tx_bytes)
  );

  /* verilator lint_off PINCONNECTEMPTY */
  wadiq_rx #(.LANES(2)) receive (
    .clk320(clk320), .rst_n(rst_n), .phase(phase), .raw(raw), .words_on(1'b1), .search(1'b0),
    .search_shift(3'd0), .delay(delay), .common(common), .words(words), .is_marker(is_marker),
    .is_idle(is_idle), .meas_clear(1'b0), .meas_accumulate(1'b0), .meas_done(1'b0), .kind(3'd0),
    .select(4'd0), .shift(3'd0), .pattern_kind(2'd0), .count_enable(1'b0), .locked_check(1'b1),
    .clear_count(2'd0), .result_valid(), .outcome(), .garbled(), .error_counts()
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule
