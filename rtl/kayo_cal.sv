// kayo start-up calibration

module kayo_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:1] i,
  output logic        cal,
  output logic [74:0] trim,
  output logic [74:0] trim_b,
  output logic        ready
);

  typedef enum logic [1:0] {SETTLE, SEARCH, FINISH, DONE} state_t;

  logic        gated_clock;
  logic        sync_first, sync_second;
  state_t      state;
  logic [3:0]  slot;
  logic [2:0]  index;
  logic        calibrating;
  logic [4:0]  word  [1:15];
  logic [2:0]  votes [1:15];

  // Stop the clock once ready is high
  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clock), .CLK(clk), .GATE(~ready));

  // Synchronise the release of rst_n
  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end

  // Sequence the search
  // Every other register is reset from sync_second, so all of them leave reset on the same edge.
  always_ff @(posedge gated_clock or negedge sync_second)
    if (!sync_second) begin
      state       <= SETTLE;
      slot        <= '0;
      index       <= 3'd4;
      calibrating <= 1'b1;
      ready       <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          slot <= slot + 1'b1;
          if (slot == 4'd1) begin
            state <= SEARCH;
            slot  <= '0;
          end
        end
        SEARCH: begin
          slot <= slot + 1'b1;
          if (slot == 4'd8) begin
            slot  <= '0;
            index <= index - 1'b1;
            if (index == 3'd0)
              state <= FINISH;
          end
        end
        FINISH: begin
          slot <= slot + 1'b1;
          if (slot == 4'd0)
            calibrating <= 1'b0;
          if (slot == 4'd2) begin
            ready <= 1'b1;
            state <= DONE;
          end
        end
        default: ;
      endcase
    end

  // Drive cal from the synchroniser so that it rises on the edge that releases the logic
  assign cal = sync_second & calibrating;

  // Vote and decide each slice
  // Slot 0 holds the decision made while the trim switched, slots 1 to 7 are counted and
  // slot 8 adds the eighth vote and keeps the bit on four or more.
  for (genvar k = 1; k <= 15; k++) begin : slice
    always_ff @(posedge gated_clock or negedge sync_second)
      if (!sync_second) begin
        word[k]  <= 5'd16;
        votes[k] <= '0;
      end else if (state == SEARCH) begin
        if (slot == 4'd8) begin
          votes[k]       <= '0;
          word[k][index] <= ({1'b0, votes[k]} + i[k]) >= 4'd4;
          if (index != 3'd0)
            word[k][index - 1'b1] <= 1'b1;
        end else if (slot != 4'd0) begin
          votes[k] <= votes[k] + i[k];
        end
      end

    assign trim[5*(k-1) +: 5] = word[k];
  end

  // Drive the complementary trim lines from the same registers
  assign trim_b = ~trim;

endmodule
