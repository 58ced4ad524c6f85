// =============================================================================
// wadiq_align.sv  marker search and word alignment of the lanes
// =============================================================================

module wadiq_align #(
  parameter int LANES = 16
) (
  input  logic                   clk320,
  input  logic                   rst_n,
  input  logic                   restart,
  input  logic                   start,
  input  logic [LANES-1:0]       active,
  input  logic [LANES-1:0]       is_marker,

  output logic                   search,
  output logic [2:0]             shift,
  output logic [1:0]             common,
  output logic                   load,
  output logic [LANES-1:0]       ok,
  output logic [LANES-1:0][5:0]  delays,
  output logic                   done
);

  // Times are in bits modulo the marker block (four words). The search
  // takes each lane's word at trial shift k in every cycle, so a lane sees
  // the marker within one block when k matches its bit phase; its arrival
  // is then 8 t - k for the cycle t of the compare. Every lane's delay is
  // set so that its marker leaves on the same strobe, the earliest lanes
  // with MARGIN bits of delay and whole bytes taken out in common.
  localparam int MARGIN      = 4;
  localparam int TRIAL_TICKS = 32;

  typedef enum logic [2:0] {A_IDLE, A_SEARCH, A_SPREAD, A_PLACE, A_LOAD} align_t;

  align_t                  state;
  logic [3:0]              tick, tick_before;
  logic [2:0]              shift_before;
  logic [5:0]              count;
  logic [LANES-1:0]        found;
  logic [LANES-1:0][6:0]   arrival;
  logic [6:0]              reference;
  logic                    referenced;
  logic [$clog2(LANES)-1:0] index;
  logic signed [7:0]       latest;
  logic [5:0]              base;

  assign search = (state == A_SEARCH);

  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      state        <= A_IDLE;
      tick         <= '0;
      tick_before  <= '0;
      shift        <= '0;
      shift_before <= '0;
      count        <= '0;
      found        <= '0;
      arrival      <= '0;
      reference    <= '0;
      referenced   <= 1'b0;
      index        <= '0;
      latest       <= '0;
      base         <= '0;
      common       <= '0;
      load         <= 1'b0;
      ok           <= '0;
      delays       <= '0;
      done         <= 1'b0;
    end else begin
      tick         <= tick + 4'd1;
      tick_before  <= tick;
      shift_before <= shift;
      load         <= 1'b0;
      done         <= 1'b0;

      if (restart) begin
        state  <= A_IDLE;
        common <= '0;
      end else begin
        case (state)
          A_IDLE: begin
            if (start) begin
              state      <= A_SEARCH;
              shift      <= '0;
              count      <= '0;
              found      <= '0;
              referenced <= 1'b0;
              common     <= '0;
            end
          end

          // the compare seen now was made one cycle ago at the shift then
          A_SEARCH: begin
            if (|(is_marker & active & ~found) && count > 6'd1) begin
              for (int lane = 0; lane < LANES; lane++) begin
                if (is_marker[lane] && active[lane] && !found[lane]) begin
                  found[lane]   <= 1'b1;
                  arrival[lane] <= {tick_before, 3'd0} - {4'd0, shift_before};
                end
              end
              if (!referenced) begin
                reference  <= {tick_before, 3'd0} - {4'd0, shift_before};
                referenced <= 1'b1;
              end
            end
            if ((found & active) == active && referenced) begin
              state  <= A_SPREAD;
              index  <= '0;
              latest <= -8'sd64;
            end else if (count == 6'(TRIAL_TICKS - 1)) begin
              count <= '0;
              if (shift == 3'd7) begin
                state  <= A_SPREAD;
                index  <= '0;
                latest <= -8'sd64;
              end
              shift <= shift + 3'd1;
            end else begin
              count <= count + 6'd1;
            end
          end

          // latest arrival against the reference, one lane a cycle
          A_SPREAD: begin
            logic signed [7:0] late;
            late = 8'($signed(arrival[index] - reference));
            if (found[index] && active[index] && late > latest) latest <= late;
            if (index == $clog2(LANES)'(LANES - 1)) begin
              logic [4:0] slack;
              slack  = 5'(24 - MARGIN) - 5'(reference) - 5'(latest);
              base   <= 6'(MARGIN) + {3'd0, slack[2:0]};
              common <= slack[4:3];
              index  <= '0;
              state  <= A_PLACE;
            end else begin
              index <= index + 1'b1;
            end
          end

          A_PLACE: begin
            logic signed [8:0] lambda;
            lambda        = 9'($signed({1'b0, base})) + 9'(latest) - 9'($signed(arrival[index] - reference));
            delays[index] <= 6'(lambda);
            ok[index]     <= found[index] && lambda >= 9'sd0 && lambda <= 9'sd32;
            if (index == $clog2(LANES)'(LANES - 1)) state <= A_LOAD;
            else                                     index <= index + 1'b1;
          end

          A_LOAD: begin
            load  <= 1'b1;
            done  <= 1'b1;
            state <= A_IDLE;
          end

          default: state <= A_IDLE;
        endcase
      end
    end
  end

endmodule
