// =============================================================================
// wadiq_rx_slot.sv  receive slot framing and control-word checks
// =============================================================================

module wadiq_rx_slot
  import wadiq_pkg::*;
#(
  parameter int LANES = 16
) (
  input  logic             clk320,
  input  logic             rst_n,
  input  logic             restart,
  input  logic [1:0]       phase,
  input  logic [15:0]      interval,
  input  logic             search,
  input  logic [LANES-1:0] active,
  input  logic [LANES-1:0] is_idle,
  input  logic [LANES-1:0] is_marker,
  output logic             synced,
  output logic             sync_found,
  output logic             burst_start,
  output logic             burst_end,
  output logic             user_word,
  output logic [6:0]       burst_left,
  output logic [LANES-1:0] lane_fail
);

  logic [15:0]            position;
  logic                   burst;
  logic                   decide;
  logic [15:0]            decided_position;
  logic [LANES-1:0]       idle_seen;
  logic [LANES-1:0]       marker_seen;
  logic [LANES-1:0][1:0]  misses;

  // counted only where a decision needs them, to keep the loop out of the
  // cycles between
  function automatic logic [5:0] count(input logic [LANES-1:0] bits);
    logic [5:0] total;
    total = '0;
    for (int lane = 0; lane < LANES; lane++) total = total + 6'(bits[lane]);
    return total;
  endfunction

  assign user_word  = synced && position != 16'd0 && !(burst && position <= 16'(BURST_END));
  // burst words still to come (127 outside bursts, where nothing is late);
  // registered, one cycle late, to keep the slot compare off the program fetch
  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n)                                  burst_left <= 7'd127;
    else if (!burst)                             burst_left <= 7'd127;
    else if (position >= 16'(BURST_WORDS))       burst_left <= 7'd0;
    else                                         burst_left <= 7'(16'(BURST_WORDS) - position);
  end

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      position         <= '0;
      burst            <= 1'b0;
      synced           <= 1'b0;
      decide           <= 1'b0;
      decided_position <= '0;
      idle_seen        <= '0;
      marker_seen      <= '0;
      misses           <= '0;
      sync_found       <= 1'b0;
      burst_start      <= 1'b0;
      burst_end        <= 1'b0;
      lane_fail        <= '0;
    end else if (restart) begin
      synced <= 1'b0;
      burst  <= 1'b0;
      decide <= 1'b0;
      misses <= '0;
    end else begin
      sync_found  <= 1'b0;
      burst_start <= 1'b0;
      burst_end   <= 1'b0;
      lane_fail   <= '0;
      decide      <= 1'b0;

      // words at the strobe
      if (phase == 2'd0) begin
        idle_seen        <= is_idle & active;
        marker_seen      <= is_marker & active;
        decided_position <= position;
        decide           <= 1'b1;
        position         <= (position >= interval - 16'd1) ? 16'd0 : position + 16'd1;
      end

      // decisions one cycle later
      if (decide && (!synced ? search : (decided_position == 16'd0
                                            || (burst && decided_position == 16'(BURST_END))))) begin
        logic [5:0] idle_count, marker_count;
        idle_count   = count(idle_seen);
        marker_count = count(marker_seen);
        if (!synced) begin
          if ({idle_count, 1'b0} > {1'b0, count(active)}) begin
            synced     <= 1'b1;
            sync_found <= 1'b1;
            position   <= 16'd1;
            burst      <= 1'b0;
            lane_fail  <= active & ~idle_seen;
          end
        end else if (decided_position == 16'd0) begin
          burst       <= marker_count > idle_count;
          burst_start <= marker_count > idle_count;
          for (int lane = 0; lane < LANES; lane++) begin
            if (active[lane]) begin
              if ((marker_count > idle_count) ? marker_seen[lane] : idle_seen[lane]) begin
                misses[lane] <= '0;
              end else begin
                misses[lane]    <= misses[lane] + 2'd1;
                lane_fail[lane] <= (misses[lane] == 2'd2);
              end
            end
          end
        end else if (burst && decided_position == 16'(BURST_END)) begin
          burst_end <= 1'b1;
          for (int lane = 0; lane < LANES; lane++) begin
            if (active[lane]) begin
              if (idle_seen[lane]) begin
                misses[lane] <= '0;
              end else begin
                misses[lane]    <= misses[lane] + 2'd1;
                lane_fail[lane] <= (misses[lane] == 2'd2);
              end
            end
          end
        end
      end
    end
  end

endmodule
