// Power-up offset search for the gibcts comparator: six majority-voted SAR decisions with the inputs on VREF.
`timescale 1ns/1ps

module trim_sar #(
  parameter int SETTLE_CYCLES = 8,
  parameter int VOTES = 3
) (
  input  logic       clk,
  input  logic       en,     // asynchronous, active high
  input  logic       pump,   // comparator decision, high when its positive input reads low
  output logic       cal,
  output logic       ready,
  output logic [5:0] trim    // trim[5] sign, trim[4:0] magnitude
);

  // RESET SYNCHRONISER
  logic [1:0] en_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};

  assign rst_n = en_sync[1];

  // CLOCK GATE
  // The latch is open while clk is low, so the gated clock never gets a short pulse.
  logic clk_enable;
  logic gclk;

  always_latch
    if (!clk) clk_enable = !ready;

  assign gclk = clk & clk_enable;

  // SEARCH
  typedef enum logic [1:0] {SETTLE, SEARCH, DONE} state_t;

  state_t     state;
  logic [3:0] settle_count;
  logic [2:0] bit_index;      // 5 for the sign, 4 to 0 for the magnitude
  logic [1:0] vote_count;
  logic [1:0] ones;
  logic       first_decision;
  logic       majority;

  assign majority = (ones + pump) >= 2'd2;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state          <= SETTLE;
      settle_count   <= '0;
      bit_index      <= 3'd5;
      vote_count     <= '0;
      ones           <= '0;
      first_decision <= 1'b0;
      trim           <= '0;
      cal            <= 1'b0;
      ready          <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          cal <= 1'b1;
          settle_count <= settle_count + 1'b1;
          if (settle_count == SETTLE_CYCLES - 1) state <= SEARCH;
        end

        SEARCH: begin
          if (vote_count != VOTES - 1) begin
            vote_count <= vote_count + 1'b1;
            ones       <= ones + pump;
          end else begin
            vote_count <= '0;
            ones       <= '0;
            if (bit_index == 3'd5) begin
              // The sign follows the first decision: a comparator that reads low with equal inputs
              // needs its threshold lowered.
              first_decision <= majority;
              trim[5]        <= majority;
              trim[4]        <= 1'b1;
              bit_index      <= 3'd4;
            end else begin
              // Keep a trial bit while the decision has not yet turned over.
              trim[bit_index] <= (majority == first_decision);
              if (bit_index == 3'd0) begin
                state <= DONE;
                cal   <= 1'b0;
                ready <= 1'b1;
              end else begin
                trim[bit_index - 1'b1] <= 1'b1;
                bit_index <= bit_index - 1'b1;
              end
            end
          end
        end

        default: ;
      endcase
    end

endmodule
