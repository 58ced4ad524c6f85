// =============================================================================
// wadiq_port.sv  WADIQ port logic, 16 lanes
// =============================================================================

module wadiq_port
  import wadiq_pkg::*;
#(
  parameter int LANES = 16
) (
  input  logic                   clk320,
  input  logic                   rst_n,

  output logic                   word_strobe,
  input  logic [LANES-1:0][31:0] tx_words,
  output logic                   tx_ready,
  output logic [LANES-1:0][31:0] rx_words,
  output logic [LANES-1:0]       rx_valid,

  output logic [LANES-1:0][7:0]  tx_bytes,

  input  logic                   rxclk320,
  input  logic [LANES-1:0][7:0]  rx_bytes,

  output logic [LANES-1:0][5:0]  ref_codes,
  output logic [LANES-1:0][8:0]  i_codes,
  output logic [LANES-1:0][8:0]  q_codes,
  output logic [LANES-1:0]       edge_sel,
  output logic [5:0]             clock_ref_i,
  output logic [5:0]             clock_ref_q,

  output logic                   sb_req_out,
  output logic [7:0]             sb_msg_out,
  input  logic                   sb_ack_in,

  input  logic                   sb_req_in,
  input  logic [7:0]             sb_msg_in,
  output logic                   sb_ack_out,

  input  logic                   psel,
  input  logic                   penable,
  input  logic                   pwrite,
  input  logic [11:0]            paddr,
  input  logic [31:0]            pwdata,
  output logic [31:0]            prdata,
  output logic                   pready,
  output logic                   pslverr,

  output logic                   trained,
  output logic [LANES-1:0]       lane_failed
);

  // ---------------------------------------------------------------------------
  // Resets and word phase
  // ---------------------------------------------------------------------------
  logic       rst_sync_n;
  logic       rx_rst_sync_n;
  logic [1:0] phase;

  wadiq_reset_sync reset_core (.clk(clk320),   .rst_n(rst_n), .rst_sync_n(rst_sync_n));
  wadiq_reset_sync reset_rx   (.clk(rxclk320), .rst_n(rst_n), .rst_sync_n(rx_rst_sync_n));

  always_ff @(posedge clk320 or negedge rst_sync_n) begin
    if (!rst_sync_n) phase <= '0;
    else             phase <= phase + 2'd1;
  end

  assign word_strobe = (phase == 2'd0);

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  logic                   enable, restart_request, track_enable, duty_invert, locked_check;
  logic [LANES-1:0]       lane_mask;
  logic [5:0][15:0]       timeouts;
  logic [15:0]            interval;
  logic [5:0]             trim_limit;
  logic [7:0]             settle_cycles, sideband_setup;
  logic                   clock_write;
  logic [5:0]             clock_value_i, clock_value_q;
  logic [LANES-1:0]       codes_write;
  logic [24:0]            codes_value;
  logic                   codes_hold;
  logic [LANES-1:0]       errors_clear;

  // ---------------------------------------------------------------------------
  // Receive path
  // ---------------------------------------------------------------------------
  logic [LANES-1:0][7:0]  raw;
  logic                   buffer_running, buffer_slip;

  wadiq_elastic #(.LANES(LANES)) elastic (
    .rxclk320(rxclk320), .rx_rst_n(rx_rst_sync_n), .rx_bytes(rx_bytes),
    .clk320(clk320), .rst_n(rst_sync_n), .bytes(raw), .running(buffer_running), .slip(buffer_slip)
  );

  // sequencer broadcast
  instr_t                 instr;
  logic                   execute, decide, sum_start, meas_clear, meas_accumulate, meas_done;
  logic                   count_enable, timeout_fail, auto_edge, restart, words_on;
  step_t                  step;
  logic [1:0]             mark_position, force_edge, pattern_kind;
  logic                   align_start, align_done;

  // lanes
  logic [LANES-1:0]       is_marker, is_idle, active, hold, outcome, garbled, slot_fail;
  logic                   result_valid, any_searching, any_match, any_garbled;
  logic signed [13:0]     lane_sum;
  logic [4:0]             lane_count;
  logic [LANES-1:0][15:0] error_counts;
  logic [LANES-1:0][5:0]  delay, align_delay;
  logic [LANES-1:0][1:0]  quarter;
  logic [LANES-1:0]       align_ok;
  logic                   align_search, align_load;
  logic [2:0]             align_shift;
  logic [1:0]             common;
  step_t [LANES-1:0]      failed_step;
  logic [12*LANES-1:0]    codes_per_ui, edge_i_low, edge_i_high, edge_q_low, edge_q_high;

  wadiq_rx #(.LANES(LANES)) receive (
    .clk320(clk320), .rst_n(rst_sync_n), .phase(phase), .raw(raw),
    .words_on(words_on), .search(align_search), .search_shift(align_shift), .delay(delay),
    .common(common), .words(rx_words), .is_marker(is_marker), .is_idle(is_idle),
    .meas_clear(meas_clear), .meas_accumulate(meas_accumulate), .meas_done(meas_done),
    .kind(instr.aop), .select(instr.misc), .shift(instr.shift), .pattern_kind(pattern_kind),
    .count_enable(count_enable), .locked_check(locked_check), .clear_count(errors_clear),
    .result_valid(result_valid), .outcome(outcome), .garbled(garbled), .error_counts(error_counts)
  );

  wadiq_lanes #(.LANES(LANES)) lanes (
    .clk320(clk320), .rst_n(rst_sync_n), .restart(restart),
    .instr(instr), .execute(execute), .decide(decide), .sum_start(sum_start), .step(step),
    .timeout_fail(timeout_fail), .force_edge(force_edge), .mark_position(mark_position),
    .auto_edge(auto_edge), .result_valid(result_valid), .outcome(outcome), .garbled(garbled),
    .align_load(align_load), .align_ok(align_ok), .align_delay(align_delay), .slot_fail(slot_fail),
    .mask(lane_mask), .codes_write(codes_write), .codes_value(codes_value), .codes_hold(codes_hold),
    .i_codes(i_codes), .q_codes(q_codes), .ref_codes(ref_codes), .edge_sel(edge_sel), .delay(delay),
    .quarter(quarter), .active(active), .failed(lane_failed), .failed_step(failed_step), .hold(hold),
    .any_searching(any_searching), .any_match(any_match), .lane_sum(lane_sum), .lane_count(lane_count),
    .codes_per_ui(codes_per_ui), .edge_i_low(edge_i_low), .edge_i_high(edge_i_high),
    .edge_q_low(edge_q_low), .edge_q_high(edge_q_high)
  );

  assign any_garbled = |(garbled & active & ~hold);

  wadiq_align #(.LANES(LANES)) align (
    .clk320(clk320), .rst_n(rst_sync_n), .restart(restart), .start(align_start), .active(active),
    .is_marker(is_marker), .search(align_search), .shift(align_shift), .common(common),
    .load(align_load), .ok(align_ok), .delays(align_delay), .done(align_done)
  );

  // ---------------------------------------------------------------------------
  // Slots, sequencer and sideband
  // ---------------------------------------------------------------------------
  logic slot_search, synced, sync_found, burst_start, burst_end, user_word;
  logic [6:0] burst_left;
  logic request_busy, request_done, request_start;
  logic [7:0] request_message;
  logic [9:0] program_counter;
  logic waiting_sideband;

  wadiq_rx_slot #(.LANES(LANES)) slots (
    .clk320(clk320), .rst_n(rst_sync_n), .restart(restart), .phase(phase), .interval(interval),
    .search(slot_search), .active(active), .is_idle(is_idle), .is_marker(is_marker),
    .synced(synced), .sync_found(sync_found), .burst_start(burst_start), .burst_end(burst_end),
    .user_word(user_word), .burst_left(burst_left), .lane_fail(slot_fail)
  );

  assign rx_valid = user_word ? active : '0;

  wadiq_sequencer #(.LANES(LANES)) sequencer (
    .clk320(clk320), .rst_n(rst_sync_n), .phase(phase),
    .enable(enable), .restart_request(restart_request), .track_enable(track_enable),
    .duty_invert(duty_invert), .settle_cycles(settle_cycles), .timeouts(timeouts),
    .trim_limit(trim_limit),
    .clock_write(clock_write), .clock_value_i(clock_value_i), .clock_value_q(clock_value_q),
    .any_searching(any_searching), .any_match(any_match), .any_garbled(any_garbled), .active(active),
    .lane_sum(lane_sum), .lane_count(lane_count),
    .instr(instr), .execute(execute), .decide(decide), .sum_start(sum_start),
    .meas_clear(meas_clear), .meas_accumulate(meas_accumulate),
    .meas_done(meas_done), .count_enable(count_enable), .step(step),
    .timeout_fail(timeout_fail), .mark_position(mark_position), .force_edge(force_edge),
    .pattern_kind(pattern_kind), .auto_edge(auto_edge),
    .align_start(align_start), .align_done(align_done), .words_on(words_on), .restart(restart),
    .sync_found(sync_found), .burst_start(burst_start), .burst_end(burst_end),
    .burst_left(burst_left), .slot_search(slot_search),
    .request_busy(request_busy), .request_done(request_done), .request_start(request_start),
    .request_message(request_message),
    .clock_ref_i(clock_ref_i), .clock_ref_q(clock_ref_q), .trained(trained),
    .program_counter(program_counter), .waiting_sideband(waiting_sideband)
  );


  // ---------------------------------------------------------------------------
  // Transmit path
  // ---------------------------------------------------------------------------
  logic       far_request, served;
  logic [7:0] far_message;

  wadiq_sideband sideband (
    .clk320(clk320), .rst_n(rst_sync_n), .setup_cycles(sideband_setup),
    .start(request_start), .request_message(request_message), .busy(request_busy),
    .done(request_done), .sb_req_out(sb_req_out), .sb_msg_out(sb_msg_out), .sb_ack_in(sb_ack_in),
    .sb_req_in(sb_req_in), .sb_msg_in(sb_msg_in), .sb_ack_out(sb_ack_out),
    .request(far_request), .message(far_message), .served(served)
  );

  wadiq_tx #(.LANES(LANES)) transmit (
    .clk320(clk320), .rst_n(rst_sync_n), .phase(phase), .interval(interval),
    .request(far_request), .message(far_message), .served(served),
    .tx_words(tx_words), .tx_ready(tx_ready), .tx_bytes(tx_bytes)
  );

  wadiq_regs #(.LANES(LANES)) registers (
    .clk320(clk320), .rst_n(rst_sync_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .enable(enable), .restart_request(restart_request), .track_enable(track_enable),
    .duty_invert(duty_invert), .locked_check(locked_check), .lane_mask(lane_mask),
    .timeouts(timeouts), .interval(interval), .trim_limit(trim_limit),
    .settle_cycles(settle_cycles), .sideband_setup(sideband_setup),
    .clock_write(clock_write), .clock_value_i(clock_value_i), .clock_value_q(clock_value_q),
    .codes_write(codes_write), .codes_value(codes_value), .codes_hold(codes_hold),
    .errors_clear(errors_clear),
    .trained(trained), .synced(synced), .waiting_sideband(waiting_sideband), .step(step),
    .program_counter(program_counter), .buffer_running(buffer_running), .buffer_slip(buffer_slip),
    .clock_ref_i(clock_ref_i), .clock_ref_q(clock_ref_q),
    .lane_failed(lane_failed), .failed_step(failed_step), .lane_active(active), .lane_hold(hold),
    .quarter(quarter), .delay(delay),
    .i_codes(i_codes), .q_codes(q_codes), .ref_codes(ref_codes), .edge_sel(edge_sel),
    .error_counts(error_counts), .codes_per_ui(codes_per_ui), .edge_i_low(edge_i_low),
    .edge_i_high(edge_i_high), .edge_q_low(edge_q_low), .edge_q_high(edge_q_high)
  );

endmodule
