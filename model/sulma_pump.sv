`timescale 1ns/1fs

// PFD, charge pump, integrating capacitor and preset DAC. Two gate edges in one window give the PFD's
// measured transfer, pfd_gain times Icp times the offset from pfd_offset, less the up/down mismatch
// over the reset pulse. A lone edge pumps at full current from that edge to the gate clear while the
// pump is neither held nor cleared; this is how the calibration step is pumped. The capacitor is an
// integrator clamped to 0..vdd, and the preset DAC drives it, with its measured settling, while pre_en
// is high.
module sulma_pump (
  input  logic       hold,
  input  logic       pre_en,
  input  logic       pfd_rst,
  input  logic       pd,
  input  logic [4:0] preset,
  input  logic [6:0] code,
  input  real        ring_gate_time,
  input  int         ring_gate_count,
  input  real        reference_gate_time,
  input  int         reference_gate_count,
  input  real        clear_time,
  input  int         clear_count,
  output real        vctrl,
  output logic       early,
  output logic       late
);
  localparam real FLAG_WINDOW = 18e-12;
  localparam int  HISTORY     = 64;

  real ring_edge, reference_edge;
  bit  have_ring, have_reference, compared;
  real change_time [HISTORY];
  bit  change_level [HISTORY];
  int  changes = 0;
  logic pumping;

  // pump enabled history, for pulses that a hold or clear cuts short
  assign pumping = !hold && !pfd_rst && !pd;

  always @(pumping) begin
    change_time[changes % HISTORY]  = $realtime * 1e-9;
    change_level[changes % HISTORY] = pumping;
    changes++;
  end

  function automatic real enabled_time(input real from, input real stop);
    real total, start, level_start, level_end;
    total = 0.0;
    for (int i = (changes > HISTORY ? changes - HISTORY : 0); i < changes; i++) begin
      if (!change_level[i % HISTORY])
        continue;
      level_start = change_time[i % HISTORY];
      level_end   = i + 1 < changes ? change_time[(i + 1) % HISTORY] : stop;
      start       = level_start > from ? level_start : from;
      if (level_end > stop)
        level_end = stop;
      if (level_end > start)
        total += level_end - start;
    end
    return total;
  endfunction

  task automatic add_charge(input real charge);
    if (pre_en)
      return;
    vctrl += charge / parameters.cap;
    if (vctrl < 0.0)
      vctrl = 0.0;
    else if (vctrl > parameters.vdd)
      vctrl = parameters.vdd;
  endtask

  task automatic compare();
    real offset, current;
    offset  = ring_edge - reference_edge;
    current = parameters.pump_current(code);
    early   = offset < -FLAG_WINDOW;
    late    = offset > FLAG_WINDOW;
    if (pumping)
      add_charge(parameters.pfd_gain * current * (offset - parameters.pfd_offset)
                 - parameters.pump_mismatch * current * parameters.pfd_reset);
    compared = 1;
  endtask

  always @(ring_gate_count)
    if (!pfd_rst && !have_ring) begin
      ring_edge = ring_gate_time;
      have_ring = 1;
      if (have_reference && !compared)
        compare();
    end

  always @(reference_gate_count)
    if (!pfd_rst && !have_reference) begin
      reference_edge = reference_gate_time;
      have_reference = 1;
      if (have_ring && !compared)
        compare();
    end

  // gate clear or PFD clear: a lone edge has pumped stop now
  task automatic finish(input real stop);
    real current;
    current = parameters.pump_current(code);
    if (have_ring && !have_reference)
      add_charge(-current * (1.0 + parameters.pump_mismatch) * enabled_time(ring_edge, stop));
    else if (have_reference && !have_ring)
      add_charge(current * enabled_time(reference_edge, stop));
    have_ring      = 0;
    have_reference = 0;
    compared       = 0;
  endtask

  always @(clear_count) finish(clear_time);
  always @(posedge pfd_rst) finish($realtime * 1e-9);

  // Preset DAC. vctrl approaches the code's level exponentially, with the time constant that brings a
  // change from code 31 to 0 within half a step in the DAC's measured settling time.
  real preset_from, preset_target, preset_start;
  bit  preset_settled = 1;

  function automatic real preset_level(input real moment);
    return preset_target + (preset_from - preset_target)
           * $exp(-(moment - preset_start) * $ln(62.0) / parameters.preset_settle);
  endfunction

  always @(pre_en or preset or parameters.loaded)
    if (pre_en && parameters.loaded) begin
      preset_from    = preset_settled ? vctrl : preset_level($realtime * 1e-9);
      preset_start   = $realtime * 1e-9;
      preset_target  = parameters.preset_voltage(preset);
      preset_settled = 0;
    end

  initial forever begin
    wait (!preset_settled);
    if (!pre_en) begin
      preset_settled = 1;
    end else begin
      vctrl = preset_level($realtime * 1e-9);
      if (vctrl - preset_target < 1e-6 && preset_target - vctrl < 1e-6) begin
        vctrl = preset_target;
        preset_settled = 1;
      end else begin
        #(parameters.preset_settle / 32.0 * 1e9);
      end
    end
  end

  initial begin
    early = 0;
    late  = 0;
    have_ring = 0;
    have_reference = 0;
    compared = 0;
  end
endmodule
