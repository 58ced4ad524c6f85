// =============================================================================
// wadiq_tx.sv  transmit patterns, slots and 32:8 serialisers
// =============================================================================

module wadiq_tx
  import wadiq_pkg::*;
#(
  parameter int LANES = 16
) (
  input  logic                   clk320,
  input  logic                   rst_n,
  input  logic [1:0]             phase,          // 0 on the word strobe
  input  logic [15:0]            interval,

  // sideband responder
  input  logic                   request,
  input  logic [7:0]             message,
  output logic                   served,

  input  logic [LANES-1:0][31:0] tx_words,
  output logic                   tx_ready,
  output logic [LANES-1:0][7:0]  tx_bytes
);

  typedef enum logic [1:0] {SRC_USER, SRC_CONST, SRC_PRBS, SRC_PATTERN} source_t;

  // Every lane does the same thing, so the lanes are handled as whole
  // vectors in one process: an event-driven simulator then evaluates a
  // handful of wide operations a cycle. Lane l sends the PRBS-7 byte stream
  // of lane 0 delayed by l bytes, so neighbours never switch together and
  // one generator serves the port. Each word's source is decided in the
  // last cycle of the word before, so tx_ready is a register.
  pattern_t               pattern;
  logic [1:0]             mark;
  logic [3:0]             run_count;
  logic [1:0]             block;          // of the word being sent
  logic [15:0]            slot;           // of the word being sent
  logic                   slot_burst;
  logic                   burst_wanted;
  source_t                source;
  logic [31:0]            constant;
  logic [6:0]             prbs_state;     // last seven bits of lane 0, newest in bit 0
  logic [LANES-1:0][7:0]  prbs_bytes;
  logic [LANES-1:0][31:0] pending;

  // byte n of every lane's word, wired once
  logic [3:0][LANES-1:0][7:0] column;

  for (genvar lane = 0; lane < LANES; lane++) begin : gen_column
    assign column[0][lane] = tx_words[lane][7:0];
    assign column[1][lane] = pending[lane][15:8];
    assign column[2][lane] = pending[lane][23:16];
    assign column[3][lane] = pending[lane][31:24];
  end

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      pattern      <= PAT_PRBS;
      mark         <= '0;
      run_count    <= '0;
      block        <= '0;
      slot         <= '0;
      slot_burst   <= 1'b0;
      burst_wanted <= 1'b0;
      source       <= SRC_PRBS;
      constant     <= '0;
      tx_ready     <= 1'b0;
      served       <= 1'b0;
      prbs_state   <= 7'h7F;
      prbs_bytes   <= '0;
      pending      <= '0;
      tx_bytes     <= '0;
    end else begin
      served    <= 1'b0;
      run_count <= run_count + 4'd1;

      // -----------------------------------------------------------------------
      // Bytes of the word being sent
      // -----------------------------------------------------------------------
      case (source)
        SRC_USER: begin
          if (phase == 2'd0) pending <= tx_words;
          tx_bytes <= column[phase];
        end
        SRC_CONST: tx_bytes <= {LANES{constant[8 * phase +: 8]}};
        SRC_PRBS: begin
          logic [7:0] next;
          next = {prbs_state[4] ^ prbs_state[6], prbs_state[5] ^ prbs_state[6] ^ prbs_state[0],
                  prbs_state[0] ^ prbs_state[1], prbs_state[1] ^ prbs_state[2],
                  prbs_state[2] ^ prbs_state[3], prbs_state[3] ^ prbs_state[4],
                  prbs_state[4] ^ prbs_state[5], prbs_state[5] ^ prbs_state[6]};
          prbs_state <= {next[1], next[2], next[3], next[4], next[5], next[6], next[7]};
          prbs_bytes <= {prbs_bytes[LANES-2:0], next};
          tx_bytes   <= prbs_bytes;
        end
        default: begin
          case (pattern)
            PAT_RUNS:   tx_bytes <= {LANES{run_count[3] ? 8'h00 : 8'hFF}};
            PAT_TOGGLE: tx_bytes <= {LANES{8'h55}};
            PAT_MARK:   tx_bytes <= {LANES{8'h11 << mark}};
            default:    tx_bytes <= '0;
          endcase
        end
      endcase

      // -----------------------------------------------------------------------
      // Requests and the next word, decided in the last cycle of a word
      // -----------------------------------------------------------------------
      if (phase == 2'd3) begin
        logic       known, switching, control;
        logic [1:0] next_block;
        logic [15:0] next_slot;
        known = message == MSG_RUNS || message == MSG_TOGGLE || message == MSG_PRBS
                || message == MSG_ALIGN || message == MSG_DATA || (message & 8'hFC) == MSG_MARK;
        next_block = block + 2'd1;
        next_slot  = (slot >= interval - 16'd1) ? 16'd0 : slot + 16'd1;
        control    = (pattern == PAT_DATA) && (next_slot == interval - 16'd1);

        // bursts are served with the slot control word that announces them
        if (request && !known && !served) begin
          if (message == MSG_BURST && pattern == PAT_DATA) burst_wanted <= 1'b1;
          else                                             served       <= 1'b1;
        end

        // DATA after ALIGN replaces a marker, so the first slot starts on a
        // block boundary
        switching = request && known && !served
                    && !(message == MSG_DATA && pattern == PAT_ALIGN && next_block != 2'd3);
        block    <= next_block;
        slot     <= next_slot;
        constant <= '0;

        if (switching) begin
          served     <= 1'b1;
          block      <= 2'd3;
          slot       <= interval - 16'd1;
          slot_burst <= 1'b0;
          case (message & 8'hF0)
            MSG_RUNS:   pattern <= PAT_RUNS;
            MSG_TOGGLE: pattern <= PAT_TOGGLE;
            MSG_MARK: begin
              pattern <= PAT_MARK;
              mark    <= message[1:0];
            end
            MSG_PRBS:   pattern <= PAT_PRBS;
            MSG_ALIGN:  pattern <= PAT_ALIGN;
            MSG_DATA:   pattern <= PAT_DATA;
            default: ;
          endcase
          case (message & 8'hF0)
            MSG_ALIGN: begin
              source   <= SRC_CONST;
              constant <= MARKER;
            end
            MSG_DATA: begin
              source   <= SRC_CONST;
              constant <= SLOT_IDLE;
            end
            MSG_PRBS: source <= SRC_PRBS;
            default:  source <= SRC_PATTERN;
          endcase
          tx_ready <= 1'b0;
        end else begin
          case (pattern)
            PAT_PRBS: source <= SRC_PRBS;
            PAT_ALIGN: begin
              source   <= SRC_CONST;
              constant <= (next_block == 2'd3) ? MARKER : 32'd0;
            end
            PAT_DATA: begin
              if (control) begin
                source     <= SRC_CONST;
                constant   <= burst_wanted ? SLOT_BURST : SLOT_IDLE;
                slot_burst <= burst_wanted;
                if (burst_wanted) begin
                  burst_wanted <= 1'b0;
                  served       <= 1'b1;
                end
              end else if (slot_burst && next_slot < 16'(BURST_WORDS)) begin
                source <= SRC_PRBS;
              end else if (slot_burst && next_slot == 16'(BURST_WORDS)) begin
                source   <= SRC_CONST;
                constant <= SLOT_IDLE;
              end else begin
                source <= SRC_USER;
              end
            end
            default: source <= SRC_PATTERN;
          endcase
          tx_ready <= (pattern == PAT_DATA) && !control
                      && !(slot_burst && next_slot <= 16'(BURST_WORDS));
        end
      end
    end
  end

endmodule
