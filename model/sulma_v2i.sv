`timescale 1ns/1fs

// The v2i as the line sees it: the tails follow vctrl through a first-order lag whose 5% settling time is
// the v2i's measured response to a 10 mV step. The ring's delay moves with the load gates, because a
// faster tail current alone raises the swing with the delay unchanged until the replica loop brings the
// loads down.
module sulma_v2i (
  input  real vctrl,
  output real tail_vctrl
);
  real from, target, start;
  bit  settled = 1;

  function automatic real level(input real moment);
    return target + (from - target) * $exp(-(moment - start) * $ln(20.0) / parameters.v2i_settle);
  endfunction

  always @(vctrl)
    if (parameters.loaded) begin
      from    = settled ? tail_vctrl : level($realtime * 1e-9);
      start   = $realtime * 1e-9;
      target  = vctrl;
      settled = 0;
    end

  initial begin
    tail_vctrl = 0.0;
    wait (parameters.loaded);
    tail_vctrl = vctrl;
    forever begin
      wait (!settled);
      tail_vctrl = level($realtime * 1e-9);
      if (tail_vctrl - target < 1e-7 && target - tail_vctrl < 1e-7) begin
        tail_vctrl = target;
        settled = 1;
      end else begin
        #(parameters.v2i_settle / 12.0 * 1e9);
      end
    end
  end
endmodule
