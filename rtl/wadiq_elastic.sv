// =============================================================================
// wadiq_elastic.sv  four-entry elastic buffer from rxclk320 into clk320
// =============================================================================

module wadiq_elastic #(
  parameter int LANES = 16
) (
  input  logic                   rxclk320,
  input  logic                   rx_rst_n,
  input  logic [LANES-1:0][7:0]  rx_bytes,

  input  logic                   clk320,
  input  logic                   rst_n,
  output logic [LANES-1:0][7:0]  bytes,
  output logic                   running,
  output logic                   slip
);

  // ---------------------------------------------------------------------------
  // Write side, rxclk320
  // ---------------------------------------------------------------------------
  logic [2:0]                  write_bin;
  logic [2:0]                  write_gray;
  logic [3:0][LANES-1:0][7:0]  entry;

  always_ff @(posedge rxclk320 or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      write_bin  <= '0;
      write_gray <= '0;
      entry      <= '0;
    end else begin
      entry[write_bin[1:0]] <= rx_bytes;
      write_bin             <= write_bin + 3'd1;
      write_gray            <= (write_bin + 3'd1) ^ ((write_bin + 3'd1) >> 1);
    end
  end

  // ---------------------------------------------------------------------------
  // Read side, clk320
  // ---------------------------------------------------------------------------
  // The reader starts on the newest entry that the synchronised pointer shows
  // and then reads one entry a cycle without further decisions, so a pointer
  // caught one cycle late by the synchroniser never moves the read point.
  // That entry is two to three cycles old and is overwritten four cycles after
  // it was written, which leaves about one cycle either side for drift. The
  // pointer seen then shows zero to two unread entries; three or more, or
  // fewer than zero, is a slip.
  logic [2:0] write_gray_sync;
  logic [2:0] write_seen;
  logic [2:0] read_bin;
  logic [2:0] occupancy;

  wadiq_sync #(.WIDTH(3)) pointer_sync (
    .clk(clk320), .rst_n(rst_n), .d(write_gray), .q(write_gray_sync)
  );

  assign write_seen = {write_gray_sync[2],
                       write_gray_sync[2] ^ write_gray_sync[1],
                       write_gray_sync[2] ^ write_gray_sync[1] ^ write_gray_sync[0]};
  assign occupancy  = write_seen - read_bin;

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      read_bin <= '0;
      running  <= 1'b0;
      slip     <= 1'b0;
      bytes    <= '0;
    end else begin
      slip <= 1'b0;
      if (!running) begin
        if (occupancy != 3'd0) begin
          bytes    <= entry[write_seen[1:0] - 2'd1];
          read_bin <= write_seen;
          running  <= 1'b1;
        end
      end else if (occupancy > 3'd2) begin
        // reader overtook the writer or is about to be overwritten
        running <= 1'b0;
        slip    <= 1'b1;
      end else begin
        bytes    <= entry[read_bin[1:0]];
        read_bin <= read_bin + 3'd1;
      end
    end
  end

endmodule
