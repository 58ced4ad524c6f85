// =============================================================================
// wadiq_regs.sv  APB register block
// =============================================================================

module wadiq_regs
  import wadiq_pkg::*;
#(
  parameter int LANES = 16
) (
  input  logic                    clk320,
  input  logic                    rst_n,

  input  logic                    psel,
  input  logic                    penable,
  input  logic                    pwrite,
  input  logic [11:0]             paddr,
  input  logic [31:0]             pwdata,
  output logic [31:0]             prdata,
  output logic                    pready,
  output logic                    pslverr,

  // configuration
  output logic                    enable,
  output logic                    restart_request,
  output logic                    track_enable,
  output logic                    duty_invert,
  output logic                    locked_check,
  output logic [LANES-1:0]        lane_mask,
  output logic [5:0][15:0]        timeouts,
  output logic [15:0]             interval,
  output logic [5:0]              trim_limit,
  output logic [7:0]              settle_cycles,
  output logic [7:0]              sideband_setup,
  output logic                    clock_write,
  output logic [5:0]              clock_value_i,
  output logic [5:0]              clock_value_q,
  output logic [LANES-1:0]        codes_write,
  output logic [24:0]             codes_value,
  output logic                    codes_hold,
  output logic [LANES-1:0]        errors_clear,

  // status
  input  logic                    trained,
  input  logic                    synced,
  input  logic                    waiting_sideband,
  input  step_t                   step,
  input  logic [9:0]              program_counter,
  input  logic                    buffer_running,
  input  logic                    buffer_slip,
  input  logic [5:0]              clock_ref_i,
  input  logic [5:0]              clock_ref_q,
  input  logic [LANES-1:0]        lane_failed,
  input  step_t [LANES-1:0]       failed_step,
  input  logic [LANES-1:0]        lane_active,
  input  logic [LANES-1:0]        lane_hold,
  input  logic [LANES-1:0][1:0]   quarter,
  input  logic [LANES-1:0][5:0]   delay,
  input  logic [LANES-1:0][8:0]   i_codes,
  input  logic [LANES-1:0][8:0]   q_codes,
  input  logic [LANES-1:0][5:0]   ref_codes,
  input  logic [LANES-1:0]        edge_sel,
  input  logic [LANES-1:0][15:0]  error_counts,
  input  logic [12*LANES-1:0]     codes_per_ui,     // 12-bit fields, lane 0 lowest
  input  logic [12*LANES-1:0]     edge_i_low,
  input  logic [12*LANES-1:0]     edge_i_high,
  input  logic [12*LANES-1:0]     edge_q_low,
  input  logic [12*LANES-1:0]     edge_q_high
);

  // ---------------------------------------------------------------------------
  // Map
  // ---------------------------------------------------------------------------
  localparam logic [11:0] A_CONTROL    = 12'h000;
  localparam logic [11:0] A_STATUS     = 12'h004;
  localparam logic [11:0] A_MASK       = 12'h008;
  localparam logic [11:0] A_FAILED     = 12'h00C;
  localparam logic [11:0] A_CLOCK      = 12'h010;
  localparam logic [11:0] A_TIMEOUT0   = 12'h014;
  localparam logic [11:0] A_TIMEOUT1   = 12'h018;
  localparam logic [11:0] A_TIMEOUT2   = 12'h01C;
  localparam logic [11:0] A_TRACKING   = 12'h020;
  localparam logic [11:0] A_LIMITS     = 12'h024;
  localparam logic [11:0] A_LANES      = 12'h100;   // 16 bytes a lane

  localparam logic [31:0] W_CONTROL  = 32'h0000_001F;
  localparam logic [31:0] W_CLOCK    = 32'h0000_3F3F;
  localparam logic [31:0] W_TRACKING = 32'h0000_FFFF;
  localparam logic [31:0] W_CODES    = 32'h81FF_FFFF;

  logic        control_enable, control_track, control_invert, control_locked;
  logic [7:0]  slips;

  // ---------------------------------------------------------------------------
  // Decode and checks, in the setup phase
  // ---------------------------------------------------------------------------
  // Decoded in the clocked process of the setup phase alone, so that the
  // status inputs, which change in most cycles, wake nothing else.
  logic        is_lane;
  logic [3:0]  lane;
  logic [1:0]  lane_register;

  function automatic logic fraction_ok(input logic [5:0] value, input logic [5:0] high);
    return value >= 6'd1 && value <= high;
  endfunction

  assign is_lane       = (paddr >= A_LANES) && (paddr < A_LANES + 12'(16 * LANES)) && (paddr[1:0] == 2'd0);
  assign lane          = paddr[7:4];
  assign lane_register = paddr[3:2];

  task automatic decode(output logic mapped, output logic writable, output logic in_range,
                        output logic [31:0] read_value);
    mapped     = 1'b1;
    writable   = 1'b1;
    in_range   = 1'b1;
    read_value = '0;

    if (is_lane) begin
      case (lane_register)
        2'd0: begin
          read_value = {18'd0, delay[lane], quarter[lane], lane_hold[lane],
                        lane_active[lane], failed_step[lane], lane_failed[lane]};
          writable   = 1'b0;
        end
        2'd1: begin
          read_value = {lane_hold[lane], 6'd0, edge_sel[lane], ref_codes[lane], q_codes[lane], i_codes[lane]};
          in_range   = (pwdata & ~W_CODES) == 0;
        end
        2'd2: begin
          read_value = {16'd0, error_counts[lane]};
          in_range   = (pwdata == 0);
        end
        default: begin
          // the lowest left window edge below a code and the highest
          // above, which decide the jumps
          logic [8:0] i_low, q_low, i_high, q_high;
          i_low      = edge_i_low[12 * lane +: 9];
          q_low      = edge_q_low[12 * lane +: 9];
          i_high     = edge_i_high[12 * lane +: 9];
          q_high     = edge_q_high[12 * lane +: 9];
          read_value = {5'd0, (i_high > q_high) ? i_high : q_high, (i_low < q_low) ? i_low : q_low,
                        codes_per_ui[12 * lane +: 9]};
          writable   = 1'b0;
        end
      endcase
    end else begin
      case (paddr)
        A_CONTROL: begin
          read_value = {27'd0, control_locked, control_invert, control_track, 1'b0, control_enable};
          in_range   = (pwdata & ~W_CONTROL) == 0;
        end
        A_STATUS: begin
          read_value = {7'd0, synced, slips, buffer_running, program_counter, step, waiting_sideband, trained};
          writable   = 1'b0;
        end
        A_MASK: begin
          read_value = 32'(lane_mask);
          in_range   = (pwdata >> LANES) == 0;
        end
        A_FAILED: begin
          read_value = 32'(lane_failed);
          writable   = 1'b0;
        end
        A_CLOCK: begin
          read_value = {18'd0, clock_ref_q, 2'd0, clock_ref_i};
          in_range   = (pwdata & ~W_CLOCK) == 0;
        end
        A_TIMEOUT0: begin
          read_value = {timeouts[1], timeouts[0]};
          in_range   = (pwdata[15:0] != 0) && (pwdata[31:16] != 0);
        end
        A_TIMEOUT1: begin
          read_value = {timeouts[3], timeouts[2]};
          in_range   = (pwdata[15:0] != 0) && (pwdata[31:16] != 0);
        end
        A_TIMEOUT2: begin
          read_value = {timeouts[5], timeouts[4]};
          in_range   = (pwdata[15:0] != 0) && (pwdata[31:16] != 0);
        end
        A_TRACKING: begin
          read_value = {16'd0, interval};
          in_range   = (pwdata & ~W_TRACKING) == 0 && pwdata[15:0] >= 16'(INTERVAL_MIN);
        end
        A_LIMITS: begin
          read_value = {sideband_setup, settle_cycles, 10'd0, trim_limit};
          in_range   = pwdata[15:6] == 0 && fraction_ok(pwdata[5:0], 6'd32) && pwdata[23:16] >= 8'd8;
        end
        default: mapped = 1'b0;
      endcase
    end
  endtask

  // ---------------------------------------------------------------------------
  // Access
  // ---------------------------------------------------------------------------
  logic setup, access;

  assign setup  = psel && !penable;
  assign access = psel && penable;
  assign pready = 1'b1;

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      logic        mapped, writable, in_range;
      logic [31:0] read_value;
      decode(mapped, writable, in_range, read_value);
      prdata  <= (pwrite || !mapped) ? 32'd0 : read_value;
      pslverr <= !mapped || (pwrite && (!writable || !in_range));
    end
  end

  // writes take effect in the access phase of an access without error
  logic do_write;
  assign do_write = access && pwrite && !pslverr;

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      control_enable  <= 1'b1;
      control_track   <= 1'b1;
      control_invert  <= 1'b0;
      control_locked  <= 1'b1;
      restart_request <= 1'b0;
      lane_mask       <= '0;
      timeouts        <= {6{16'(TIMEOUT_WORDS)}};
      interval        <= 16'(TRACK_INTERVAL);
      trim_limit      <= 6'(TRIM_LIMIT_64THS);
      settle_cycles   <= 8'(SETTLE_CYCLES);
      sideband_setup  <= 8'd32;
      clock_write     <= 1'b0;
      clock_value_i   <= '0;
      clock_value_q   <= '0;
      codes_write     <= '0;
      codes_value     <= '0;
      codes_hold      <= 1'b0;
      errors_clear    <= '0;
      slips           <= '0;
    end else begin
      restart_request <= 1'b0;
      clock_write     <= 1'b0;
      codes_write     <= '0;
      errors_clear    <= '0;
      if (buffer_slip && slips != 8'hFF) slips <= slips + 8'd1;
      if (do_write) begin
        if (is_lane) begin
          if (lane_register == 2'd1) begin
            codes_write[lane] <= 1'b1;
            codes_value       <= pwdata[24:0];
            codes_hold        <= pwdata[31];
          end
          if (lane_register == 2'd2) errors_clear[lane] <= 1'b1;
        end else begin
          case (paddr)
            A_CONTROL: begin
              control_enable  <= pwdata[0];
              restart_request <= pwdata[1];
              control_track   <= pwdata[2];
              control_invert  <= pwdata[3];
              control_locked  <= pwdata[4];
            end
            A_MASK: lane_mask <= pwdata[LANES-1:0];
            A_CLOCK: begin
              clock_write   <= 1'b1;
              clock_value_i <= pwdata[5:0];
              clock_value_q <= pwdata[13:8];
            end
            A_TIMEOUT0: timeouts[1:0] <= {pwdata[31:16], pwdata[15:0]};
            A_TIMEOUT1: timeouts[3:2] <= {pwdata[31:16], pwdata[15:0]};
            A_TIMEOUT2: timeouts[5:4] <= {pwdata[31:16], pwdata[15:0]};
            A_TRACKING: interval <= pwdata[15:0];
            A_LIMITS: begin
              trim_limit     <= pwdata[5:0];
              settle_cycles  <= pwdata[23:16];
              sideband_setup <= pwdata[31:24];
            end
            default: ;
          endcase
        end
      end
    end
  end

  assign enable       = control_enable;
  assign track_enable = control_track;
  assign duty_invert  = control_invert;
  assign locked_check = control_locked;

endmodule
