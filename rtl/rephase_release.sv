// Re-phase release on the falling edge of the reference. The reference gate, the pump's hold and the
// preset switch are released while the reference is low, so the next reference edge restarts the ring
// whole on the control voltage it will keep; the PFD follows half a reference period after that edge.
// Dropping go clears both stages at once.
module rephase_release (
  input  logic reference,
  input  logic go,
  output logic gate_released,
  output logic loop_released
);
  always_ff @(negedge reference or negedge go)
    if (!go) begin
      gate_released <= 1'b0;
      loop_released <= 1'b0;
    end else begin
      gate_released <= 1'b1;
      loop_released <= gate_released;
    end
endmodule
