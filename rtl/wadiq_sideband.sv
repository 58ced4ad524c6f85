// =============================================================================
// wadiq_sideband.sv  sideband requester and responder
// =============================================================================
//
// Message code points (sb_msg_out of the receiving die, read by the far
// transmitter):
//
//   Code   Name     Far transmitter sends                       Ack rises
//   0x10   RUNS     64 ones, then 64 zeros, repeated            pattern on the lane
//   0x20   TOGGLE   1010 (bit 0 of every byte is a one)         pattern on the lane
//   0x30   MARK 0   1000 with the one in serial bit 4n          pattern on the lane
//   0x31   MARK 1   1000 with the one in serial bit 4n + 1      pattern on the lane
//   0x32   MARK 2   1000 with the one in serial bit 4n + 2      pattern on the lane
//   0x33   MARK 3   1000 with the one in serial bit 4n + 3      pattern on the lane
//   0x40   PRBS     PRBS-7, each lane a byte after the last     pattern on the lane
//   0x50   ALIGN    word blocks {MARKER, 0, 0, 0}               first block word sent
//   0x60   DATA     IDLE at a block start, then slots           IDLE word sent
//   0x70   BURST    BURST word, 64 PRBS-7 words, IDLE word      BURST word sent
//
// Any other code is acknowledged and changes nothing. A slot is TRACK_INTERVAL
// words long and starts with its control word, IDLE (~MARKER) or BURST
// (MARKER). After BURST come 64 words of PRBS-7 and an IDLE word that checks
// the alignment, then user words.

module wadiq_sideband (
  input  logic       clk320,
  input  logic       rst_n,
  input  logic [7:0] setup_cycles,

  // requester, this die's receiver
  input  logic       start,
  input  logic [7:0] request_message,
  output logic       busy,
  output logic       done,
  output logic       sb_req_out,
  output logic [7:0] sb_msg_out,
  input  logic       sb_ack_in,

  // responder, this die's transmitter
  input  logic       sb_req_in,
  input  logic [7:0] sb_msg_in,
  output logic       sb_ack_out,
  output logic       request,
  output logic [7:0] message,
  input  logic       served
);

  // ---------------------------------------------------------------------------
  // Requester
  // ---------------------------------------------------------------------------
  // The message is set setup_cycles before req rises, so a skew between the
  // message wires and req up to that many cycles is safe.
  typedef enum logic [1:0] {ASK_IDLE, ASK_SETUP, ASK_WAIT, ASK_RELEASE} ask_t;

  ask_t       ask;
  logic [7:0] count;
  logic       ack;

  wadiq_sync ack_sync (.clk(clk320), .rst_n(rst_n), .d(sb_ack_in), .q(ack));

  assign busy = (ask != ASK_IDLE);

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      ask        <= ASK_IDLE;
      count      <= '0;
      done       <= 1'b0;
      sb_req_out <= 1'b0;
      sb_msg_out <= '0;
    end else begin
      done <= 1'b0;
      case (ask)
        // a request waits here until the acknowledge of the last one has
        // dropped, so that no start is lost
        ASK_IDLE: begin
          if (start) begin
            sb_msg_out <= request_message;
            count      <= setup_cycles;
            ask        <= ASK_SETUP;
          end
        end
        ASK_SETUP: begin
          if (ack) begin
            count <= setup_cycles;
          end else if (count == 0) begin
            sb_req_out <= 1'b1;
            ask        <= ASK_WAIT;
          end else begin
            count <= count - 8'd1;
          end
        end
        ASK_WAIT: begin
          if (ack) begin
            sb_req_out <= 1'b0;
            ask        <= ASK_RELEASE;
          end
        end
        ASK_RELEASE: begin
          if (!ack) begin
            done <= 1'b1;
            ask  <= ASK_IDLE;
          end
        end
        default: ask <= ASK_IDLE;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Responder
  // ---------------------------------------------------------------------------
  // A request is taken once req is seen high and the message has held still
  // for four cycles. The transmitter answers with served, and ack then stays
  // high until req falls.
  typedef enum logic [1:0] {ANSWER_IDLE, ANSWER_SETTLE, ANSWER_PENDING, ANSWER_ACKED} answer_t;

  answer_t    answer;
  logic       req;
  logic [7:0] msg;
  logic [7:0] last;
  logic [1:0] stable;

  wadiq_sync              req_sync (.clk(clk320), .rst_n(rst_n), .d(sb_req_in), .q(req));
  wadiq_sync #(.WIDTH(8)) msg_sync (.clk(clk320), .rst_n(rst_n), .d(sb_msg_in), .q(msg));

  assign request = (answer == ANSWER_PENDING);

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      answer     <= ANSWER_IDLE;
      sb_ack_out <= 1'b0;
      message    <= '0;
      last       <= '0;
      stable     <= '0;
    end else begin
      last <= msg;
      case (answer)
        ANSWER_IDLE: begin
          stable <= '0;
          if (req) answer <= ANSWER_SETTLE;
        end
        ANSWER_SETTLE: begin
          if (!req) begin
            answer <= ANSWER_IDLE;
          end else if (msg != last) begin
            stable <= '0;
          end else if (stable == 2'd3) begin
            message <= msg;
            answer  <= ANSWER_PENDING;
          end else begin
            stable <= stable + 2'd1;
          end
        end
        ANSWER_PENDING: begin
          if (served) begin
            sb_ack_out <= 1'b1;
            answer     <= ANSWER_ACKED;
          end
        end
        ANSWER_ACKED: begin
          if (!req) begin
            sb_ack_out <= 1'b0;
            answer     <= ANSWER_IDLE;
          end
        end
        default: answer <= ANSWER_IDLE;
      endcase
    end
  end

endmodule
