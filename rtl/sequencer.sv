// Wake-up sequencer

module sequencer (
  input  logic clk,
  input  logic en,
  output logic valid
);

  // The worst first wake over mismatch is 45.94 ns to the first correct code (make wakeup-mc, ss_cold, 20 samples,
  // three codes, two enable phases). valid rises on the 14th clk edge after en, counting the one that sets the
  // first synchroniser stage. clkgen passes a high clock as soon as en rises, and the next edge can follow half a
  // period later, so valid comes 62.5 ns or more after en, 1.36 times 45.94 ns. The 13th edge would give 57.5 ns,
  // 1.25 times that worst with 0.07 ns to spare on a 20-sample study. valid comes 67.5 ns after en at the latest,
  // or 72.5 ns where the first stage misses an edge that arrives with en.
  localparam int WAKE_EDGES = 14;
  localparam int LAST_COUNT = WAKE_EDGES - 3;
  localparam int COUNT_WIDTH = $clog2(LAST_COUNT + 1);

  logic first_stage;
  logic released;
  logic [COUNT_WIDTH-1:0] count;

  // synchronise the release of the clear
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      first_stage <= 1'b0;
      released <= 1'b0;
    end else begin
      first_stage <= 1'b1;
      released <= first_stage;
    end

  // count the wake-up periods and stop at the last
  always_ff @(posedge clk or negedge en)
    if (!en)
      count <= '0;
    else if (released && count != LAST_COUNT[COUNT_WIDTH-1:0])
      count <= count + 1'b1;

  // raise valid after the last count
  always_ff @(posedge clk or negedge en)
    if (!en)
      valid <= 1'b0;
    else
      valid <= count == LAST_COUNT[COUNT_WIDTH-1:0];

endmodule
