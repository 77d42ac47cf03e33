// Re-phase release on the falling edge of the reference. The reference gate, the pump's hold and the
// preset switch are released while the reference is low, so the next reference edge restarts the ring
// whole on the control voltage it will keep. The PFD follows three and a half periods after that edge:
// the first lap starts from a still line and ends with a late natural edge, and the injection carries part
// of each lap's error into the next, so the laps are left to settle before they are compared. Dropping go
// clears every stage at once.
module rephase_release (
  input  logic reference,
  input  logic go,
  output logic gate_released,
  output logic loop_released
);
  logic [2:0] laps;

  always_ff @(negedge reference or negedge go)
    if (!go) begin
      gate_released <= 1'b0;
      laps          <= 3'b000;
      loop_released <= 1'b0;
    end else begin
      gate_released <= 1'b1;
      laps          <= {laps[1:0], gate_released};
      loop_released <= laps[2];
    end
endmodule
