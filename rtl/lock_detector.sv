// Lock after LOCK_CYCLES control cycles in which an injection was taken, the f/16 count was exact and
// the PFD's early and late flags stayed quiet. Any other cycle drops the flag. A missed window and loss
// of the reference clear it asynchronously, because the control clock may have stopped with the
// reference.
module lock_detector #(
  parameter int LOCK_CYCLES = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic reference_lost,
  input  logic missed_window,
  input  logic injecting,
  input  logic skipped,
  input  logic exact,
  input  logic quiet,
  output logic lock
);
  logic [$clog2(LOCK_CYCLES+1)-1:0] good_cycles;
  logic taken, clear_n;

  assign taken   = injecting && !skipped;
  assign clear_n = rst_n && !reference_lost && !missed_window;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      good_cycles <= '0;
      lock        <= 1'b0;
    end else if (!(taken && exact && quiet)) begin
      good_cycles <= '0;
      lock        <= 1'b0;
    end else if (good_cycles == $bits(good_cycles)'(LOCK_CYCLES - 1)) begin
      lock <= 1'b1;
    end else begin
      good_cycles <= good_cycles + 1'b1;
    end
endmodule
