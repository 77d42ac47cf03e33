// Re-phase release on the falling edge of the reference. The reference gate, the pump's hold and the
// preset switch are released while the reference is low, so the next reference edge restarts the ring
// whole on the control voltage it will keep. The PFD follows a period and a half after that edge, because
// the first lap starts from a still line and runs about 1% slow. Dropping go clears every stage at once.
module rephase_release (
  input  logic reference,
  input  logic go,
  output logic gate_released,
  output logic loop_released
);
  logic first_lap;

  always_ff @(negedge reference or negedge go)
    if (!go) begin
      gate_released <= 1'b0;
      first_lap     <= 1'b0;
      loop_released <= 1'b0;
    end else begin
      gate_released <= 1'b1;
      first_lap     <= gate_released;
      loop_released <= first_lap;
    end
endmodule
