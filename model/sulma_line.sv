`timescale 1ns/1fs

// The delay line with its injection mux, the select window and backstop, the edge gates and the
// divider chain, as edge times. Each rising edge of the mux output is counted 0 to 15; edge 0 is
// the natural edge, which the reference edge replaces while injection is on. The window opens a
// quarter period ahead of the natural edge and the backstop falls 50 ps plus one delay after it.
// With park high the select waits for the reference until a parked backstop four periods plus 50 ps
// plus one delay after the window. With align high the TSPC samples the reference on its f/4 clock
// and restarts its count on the first sample that sees it high after a low one.
// Gate and divider events are handed on with their own times, which may lie a little in the past.
module sulma_line (
  input  logic       reference,
  input  logic       ref_en,
  input  logic       open,
  input  logic       align,
  input  logic       park,
  input  logic       mask,
  input  logic       pd,
  input  logic [2:0] band,
  input  real        vctrl,
  output logic       line_out,
  output logic       clk16,
  output logic       missed,
  output real        ring_gate_time,
  output int         ring_gate_count,
  output real        reference_gate_time,
  output int         reference_gate_count,
  output real        clear_time,
  output int         clear_count
);
  // test controls, set by benches
  real ring_scale       = 1.0;
  bit  skip_every       = 0;
  int  skip_next        = 0;
  int  runt_count       = 0;
  int  rising_edges     = 0;

  // Slip of the first lap after a park, and the TSPC's sampling instant after its f/4 clock edge. The
  // benches set the slip from the parameter file's park_slip (line_lap) after loading it. The sampling
  // instant is the model's own choice; the align bench measures the core's.
  real park_slip        = 0.0;
  real align_delay      = 20e-12;

  // re-phase records for benches
  int  alignments       = 0;
  int  parks            = 0;
  int  parked_backstops = 0;
  int  missed_windows   = 0;
  real last_park        = 0.0;
  real last_park_period = 0.0;

  logic reference_gated;
  real  last_rise, last_fall, bias_start, window_rise, cycle_period;
  int   index;
  bit   armed, refused, running, sampled_low;

  assign reference_gated = reference && ref_en;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  task automatic wait_until(input real moment);
    if (moment > now())
      #((moment - now()) * 1e9);
  endtask

  // ring period at this moment; the bias settles linearly from half speed after power-up
  function automatic real period();
    real settled, frequency;
    settled   = (now() - bias_start) / parameters.bias_settle;
    settled   = settled > 1.0 ? 1.0 : settled < 0.0 ? 0.0 : settled;
    frequency = parameters.ring_frequency(band, vctrl) * ring_scale * (0.5 + 0.5 * settled);
    return 1.0 / frequency;
  endfunction

  // runt assertion on every output edge of the running line, against the free ring's period in
  // the cycle that the edge belongs to
  task automatic check_runt(input real width, input string which);
    if (width < 0.4 * cycle_period) begin
      runt_count++;
      $display("ASSERTION runt: %s time %.2f ps at %.4f us, ring period %.2f ps",
               which, width * 1e12, now() * 1e6, cycle_period * 1e12);
    end
  endtask

  task automatic rise(input real moment, input bit restart);
    wait_until(moment);
    if (running)
      check_runt(moment - last_fall, "low");
    line_out  = 1'b1;
    last_rise = moment;
    rising_edges++;
    index = restart ? 0 : (index + 1) % 16;
    clk16 <= #(parameters.divider_latency * 1e9) (index >= 8);
    if (index == 8) begin
      clear_time = moment;
      clear_count++;
      armed = 0;
    end
    if (index % 4 == 0)
      sample_reference(moment);
  endtask

  // The sampled edge becomes edge 4, so the window's lap ends three f/4 steps later. clk16 follows the
  // new count from the same divider edge.
  task automatic sample_reference(input real moment);
    if (!align) begin
      sampled_low = 0;
      return;
    end
    wait_until(moment + align_delay);
    if (!reference) begin
      sampled_low = 1;
    end else if (sampled_low) begin
      sampled_low = 0;
      index = 4;
      alignments++;
      clk16 <= #((parameters.divider_latency > align_delay ? parameters.divider_latency - align_delay : 0.0) * 1e9) 1'b0;
    end
  endtask

  task automatic fall(input real moment);
    wait_until(moment);
    if (running)
      check_runt(moment - last_rise, "high");
    line_out  = 1'b0;
    last_fall = moment;
  endtask

  task automatic report_missed();
    missed_windows++;
    missed <= #(parameters.select_latency * 1e9) 1'b1;
    missed <= #((parameters.select_latency + 2e-9) * 1e9) 1'b0;
  endtask

  // reference gate: set by a reference edge while armed, never by a level present at arming
  always @(posedge reference_gated)
    if (armed && !refused) begin
      reference_gate_time = now();
      reference_gate_count++;
      refused = 1;
    end

  always @(negedge pd) bias_start = now();

  initial begin
    real t, natural, backstop, reference_edge, carried;
    bit  got_reference, inject, skip, parked, interrupted;

    line_out = 0; clk16 = 0; missed = 0;
    ring_gate_count = 0; reference_gate_count = 0; clear_count = 0;
    bias_start = 0.0; last_rise = 0.0; last_fall = 0.0; index = 0;
    armed = 0; refused = 0; running = 0; carried = 0.0; sampled_low = 0;
    wait (parameters.loaded);

    forever begin
      // open line: the output follows the gated reference, and the dividers are held
      running = 0;
      armed   = 0;
      while (open || pd) begin
        if (reference_gated && !pd) begin
          rise(now() + parameters.mux_skew, 1);
          @(negedge reference_gated or posedge pd);
          fall(now());
        end else begin
          @(posedge reference_gated or negedge open or negedge pd);
          // let the logic's other outputs settle in the same time step
          #0.001;
        end
      end

      // closing: the select waits for the reference edge, or with injection masked the ring
      // starts on its own edge
      if (!mask && ref_en) begin
        @(posedge reference_gated or posedge open or posedge pd);
        if (open || pd)
          continue;
        rise(now() + parameters.mux_skew, 1);
      end else begin
        rise(now() + period() / 2, 1);
      end
      cycle_period = period();
      running = 1;
      carried = 0.0;

      // free ring with injection every sixteenth edge
      while (!open && !pd) begin
        t = period();
        cycle_period = t;
        // The first period after an injection carries part of the last lap's error (natural edge less
        // reference edge). It is put on that period rather than on the injected edge, which would have to
        // move back in time for a late natural edge.
        t = t + carried;
        carried = 0.0;
        fall(last_rise + t / 2);
        if (open || pd)
          break;
        natural = last_rise + t;

        if (index != 15) begin
          rise(natural, 0);
          continue;
        end

        // window and both edge gates armed a quarter period ahead of the natural edge
        window_rise = natural - t / 4;
        wait_until(window_rise);
        armed   = 1;
        refused = reference_gated;
        inject  = !mask && ref_en;
        parked  = inject && park;
        skip    = reference_gated || skip_every || skip_next > 0;
        if (inject && skip_next > 0)
          skip_next--;
        backstop = natural + 50e-12 + t / 8;
        ring_gate_time = natural + parameters.gate_skew;

        if (parked && !skip) begin
          // The output waits low for the reference, so a reference after the natural edge only stretches
          // the low time. A mask or open from the host ends the wait.
          got_reference = 0;
          interrupted   = 0;
          backstop      = window_rise + 4.0 * t + 50e-12 + t / 8;
          fork
            begin
              @(posedge reference_gated);
              got_reference  = 1;
              reference_edge = now();
            end
            wait_until(backstop);
            begin
              @(posedge mask or posedge open or posedge pd);
              interrupted = 1;
            end
          join_any
          disable fork;
          if (got_reference) begin
            rise(reference_edge + parameters.mux_skew, 1);
            parks++;
            last_park = reference_edge - natural;
            last_park_period = t;
            carried = reference_edge >= natural ? park_slip : parameters.carry * (natural - reference_edge);
          end else if (interrupted) begin
            if (open || pd)
              break;
            rise(now() > natural ? now() : natural, 1);
          end else begin
            // parked backstop: the select closes onto the high ring node
            rise(backstop, 1);
            parked_backstops++;
            report_missed();
            carried = park_slip;
          end
        end else if (inject && !skip) begin
          got_reference = 0;
          fork
            begin
              @(posedge reference_gated);
              got_reference  = 1;
              reference_edge = now();
            end
            wait_until(backstop);
          join_any
          disable fork;
          if (got_reference) begin
            rise(reference_edge + parameters.mux_skew, 1);
            carried = parameters.carry * (natural - reference_edge);
          end else begin
            // missed window: the select falls at the backstop while the ring node is high
            rise(backstop, 1);
            report_missed();
          end
        end else begin
          if (inject)
            report_missed();
          rise(natural, 1);
        end
        ring_gate_count++;
      end

      // an open line or power-down stops the output low after a whole high time
      if (line_out)
        fall(last_rise + cycle_period / 2);
    end
  end
endmodule
