// Re-phase steps on the falling edge of the reference, which lies half a reference period from every
// window once the ring is aligned. The first falling edge raises align, so the TSPC sees the reference low
// and then high and restarts its count on the next rising edge. The second drops align and unmasks the
// line with park high, so the aligned window's injection waits for the reference. The third drops park.
// The pump's hold, the preset switch and the PFD's clear follow on the sixth, after the three laps that
// the park leaves slow or carried have passed. Dropping go clears every step at once.
module rephase_release (
  input  logic reference,
  input  logic go,
  output logic align,
  output logic park,
  output logic gate_released,
  output logic loop_released
);
  logic [5:0] steps;

  // align and park are flops of their own, so the clear cannot glitch them
  always_ff @(negedge reference or negedge go)
    if (!go) begin
      steps <= '0;
      align <= 1'b0;
      park  <= 1'b0;
    end else begin
      steps <= {steps[4:0], 1'b1};
      align <= !steps[0];
      park  <= steps[0] && !steps[1];
    end

  assign gate_released = steps[1];
  assign loop_released = steps[5];
endmodule
