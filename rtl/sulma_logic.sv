// SULMA control logic. It calibrates the multiplying DLL by counting the free ring (band, preset
// code and pump code), re-phases the running ring onto the reference (the TSPC aligned, then one parked
// injection) and reports lock, and carries the missed-window, holdover and power-down rules. Three clock domains: control at reference / 2,
// ring at clk16 (f/16) and host at cfg_clk, crossing by two-flop synchronisers, handshakes and
// Gray-coded counts. Ports and registers are described in rtl/README.md.
module sulma_logic #(
  parameter int COUNT_WIDTH    = 12,
  parameter int SETTLE_CYCLES  = 50,
  parameter int LOCK_CYCLES    = 64,
  parameter int PUMP_PULSES    = 4,
  parameter int PUMP_CODE      = 0,
  parameter int TARGET_Q12     = 556,
  parameter int LOSS_CYCLES    = 8,
  parameter int TIMEOUT_CYCLES = 128
) (
  input  logic       rst_n,
  input  logic       reference,
  input  logic       clk16,
  input  logic       early,
  input  logic       late,
  input  logic       missed,
  input  logic       cfg_clk,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  output logic       open,
  output logic       align,
  output logic       park,
  output logic       ref_en,
  output logic       mask,
  output logic       hold,
  output logic       pre_en,
  output logic [4:0] preset,
  output logic [2:0] band,
  output logic [6:0] code,
  output logic       pfd_rst,
  output logic       pd,
  output logic       lock,
  output logic       cal_fail,
  output logic       ref_lost,
  output logic       holdover
);
  logic reference_rst_n, control_rst_n, host_rst_n, lost_clear_n;
  logic control_clk, reference_quarter;

  // control domain outputs
  logic open_line, reference_enable, mask_state, hold_state, preset_enable, pfd_reset;
  logic rephase_go, miss_hold, loss_hold, holdover_state, calibrated, heartbeat, pump_request, restart_acknowledge;
  logic injecting, skipped, exact, quiet, held;
  logic [3:0] rephase_misses;
  logic aligning, parking, gate_released, loop_released;

  // ring domain outputs
  logic [COUNT_WIDTH-1:0] rise_gray, fall_gray;
  logic pump_open, pump_acknowledge, ring_lost, reference_present;

  // host domain outputs
  logic [3:0] band_override;
  logic run, restart_request, power_cycle, forced_holdover, force_open, force_holdover, power_down, host_saw_loss;

  // synchronised copies
  logic [COUNT_WIDTH-1:0] rise_gray_sync, fall_gray_sync;
  logic [3:0] band_override_sync;
  logic [2:0] band_result;
  logic pump_acknowledge_sync, reference_present_sync, early_sync, late_sync;
  logic run_sync, restart_request_sync, power_cycle_sync, forced_holdover_sync, force_holdover_sync;
  logic lock_sync, cal_fail_sync, holdover_state_sync, miss_hold_sync, ring_lost_sync, heartbeat_sync;
  logic calibrated_sync, loss_hold_sync;
  logic restart_acknowledge_sync;
  logic [3:0] rephase_misses_host;

  // control clock, reference / 2, and reference / 4 for the loss detector
  reset_sync reference_reset (.clk(reference), .rst_n(rst_n), .rst_sync_n(reference_rst_n));

  always_ff @(posedge reference or negedge reference_rst_n)
    if (!reference_rst_n)
      control_clk <= 1'b0;
    else
      control_clk <= ~control_clk;

  always_ff @(posedge control_clk or negedge reference_rst_n)
    if (!reference_rst_n)
      reference_quarter <= 1'b0;
    else
      reference_quarter <= ~reference_quarter;

  reset_sync control_reset (.clk(control_clk), .rst_n(rst_n), .rst_sync_n(control_rst_n));
  reset_sync host_reset    (.clk(cfg_clk),     .rst_n(rst_n), .rst_sync_n(host_rst_n));

  // ring domain
  ring_domain #(
    .COUNT_WIDTH(COUNT_WIDTH), .LOSS_CYCLES(LOSS_CYCLES), .PUMP_PULSES(PUMP_PULSES)
  ) ring (
    .clk16(clk16), .rst_n(rst_n), .reference_quarter(reference_quarter), .pump_request(pump_request),
    .host_saw_loss(host_saw_loss), .rise_gray(rise_gray), .fall_gray(fall_gray), .pump_open(pump_open),
    .pump_acknowledge(pump_acknowledge), .reference_lost(ring_lost), .reference_present(reference_present)
  );

  // into the control domain
  sync_bit #(.WIDTH(COUNT_WIDTH)) rise_sync (.clk(control_clk), .rst_n(control_rst_n), .d(rise_gray), .q(rise_gray_sync));
  sync_bit #(.WIDTH(COUNT_WIDTH)) fall_sync (.clk(control_clk), .rst_n(control_rst_n), .d(fall_gray), .q(fall_gray_sync));
  sync_bit #(.WIDTH(9)) control_sync (
    .clk(control_clk), .rst_n(control_rst_n),
    .d({pump_acknowledge, reference_present, early, late, run, restart_request, power_cycle, forced_holdover,
        force_holdover}),
    .q({pump_acknowledge_sync, reference_present_sync, early_sync, late_sync, run_sync, restart_request_sync,
        power_cycle_sync, forced_holdover_sync, force_holdover_sync})
  );
  word_handshake #(.WIDTH(4)) band_override_crossing (
    .source_clk(cfg_clk), .source_rst_n(host_rst_n), .source_word(band_override),
    .destination_clk(control_clk), .destination_rst_n(control_rst_n), .destination_word(band_override_sync)
  );

  // control domain
  sequencer #(
    .COUNT_WIDTH(COUNT_WIDTH), .SETTLE_CYCLES(SETTLE_CYCLES), .PUMP_PULSES(PUMP_PULSES),
    .PUMP_CODE(PUMP_CODE), .TARGET_Q12(TARGET_Q12)
  ) control (
    .clk(control_clk), .rst_n(control_rst_n),
    .run(run_sync), .restart_request(restart_request_sync), .power_cycle(power_cycle_sync),
    .forced_holdover(forced_holdover_sync),
    .timeout_holdover(force_holdover_sync), .band_override(band_override_sync),
    .rise_gray(rise_gray_sync), .fall_gray(fall_gray_sync), .pump_acknowledge(pump_acknowledge_sync),
    .reference_present(reference_present_sync), .missed(missed), .early(early_sync), .late(late_sync),
    .ring_lost(ring_lost), .loop_released(loop_released), .open_line(open_line), .reference_enable(reference_enable), .mask(mask_state), .hold(hold_state),
    .preset_enable(preset_enable), .pfd_reset(pfd_reset), .preset(preset), .band(band), .code(code),
    .rephase_go(rephase_go), .miss_hold(miss_hold), .loss_hold(loss_hold), .rephase_misses(rephase_misses),
    .holdover(holdover_state), .cal_fail(cal_fail),
    .calibrated(calibrated), .heartbeat(heartbeat), .pump_request(pump_request),
    .restart_acknowledge(restart_acknowledge), .injecting(injecting), .skipped(skipped), .exact(exact),
    .quiet(quiet)
  );

  rephase_release release_stage (
    .reference(reference), .go(rephase_go), .align(aligning), .park(parking), .gate_released(gate_released),
    .loop_released(loop_released)
  );

  // Loss of the reference clears the lock detector at once, and the clear is released on the control
  // clock, because ring_lost falls on clk16.
  reset_sync lost_reset (.clk(control_clk), .rst_n(rst_n && !ring_lost), .rst_sync_n(lost_clear_n));

  lock_detector #(.LOCK_CYCLES(LOCK_CYCLES)) lock_check (
    .clk(control_clk), .rst_n(control_rst_n), .reference_lost(!lost_clear_n), .missed_window(miss_hold),
    .injecting(injecting),
    .skipped(skipped), .exact(exact), .quiet(quiet), .lock(lock)
  );

  // host domain
  // The sequencer's holdover and the missed-window hold cross apart, so the host can tell when the
  // control domain has taken its own holdover over.
  sync_bit #(.WIDTH(8)) host_sync (
    .clk(cfg_clk), .rst_n(host_rst_n),
    .d({lock, cal_fail, holdover_state, miss_hold, ring_lost, heartbeat, calibrated, restart_acknowledge}),
    .q({lock_sync, cal_fail_sync, holdover_state_sync, miss_hold_sync, ring_lost_sync, heartbeat_sync,
        calibrated_sync, restart_acknowledge_sync})
  );
  word_handshake #(.WIDTH(3)) band_result_crossing (
    .source_clk(control_clk), .source_rst_n(control_rst_n), .source_word(band),
    .destination_clk(cfg_clk), .destination_rst_n(host_rst_n), .destination_word(band_result)
  );
  word_handshake #(.WIDTH(4)) rephase_misses_crossing (
    .source_clk(control_clk), .source_rst_n(control_rst_n), .source_word(rephase_misses),
    .destination_clk(cfg_clk), .destination_rst_n(host_rst_n), .destination_word(rephase_misses_host)
  );
  sync_bit loss_host_sync (.clk(cfg_clk), .rst_n(host_rst_n), .d(loss_hold), .q(loss_hold_sync));

  host_registers #(.TIMEOUT_CYCLES(TIMEOUT_CYCLES)) registers (
    .cfg_clk(cfg_clk), .rst_n(host_rst_n), .address(addr), .write_data(wdata), .write_enable(we),
    .read_data(rdata), .lock_sync(lock_sync), .cal_fail_sync(cal_fail_sync),
    .holdover_state_sync(holdover_state_sync), .miss_hold_sync(miss_hold_sync), .loss_hold_sync(loss_hold_sync),
    .rephase_misses(rephase_misses_host),
    .ring_lost_sync(ring_lost_sync), .heartbeat_sync(heartbeat_sync), .calibrated_sync(calibrated_sync),
    .restart_acknowledge_sync(restart_acknowledge_sync), .band_result(band_result), .mode(),
    .band_override(band_override), .run(run), .restart_request(restart_request), .power_cycle(power_cycle),
    .forced_holdover(forced_holdover), .force_open(force_open), .force_holdover(force_holdover),
    .power_down(power_down), .reference_lost(ref_lost), .host_saw_loss(host_saw_loss)
  );

  // outputs to the analog core: the host's overrides first, because they must act without a reference
  assign held = miss_hold || loss_hold;

  always_comb begin
    if (force_open) begin
      open    = 1'b1;
      align   = 1'b0;
      park    = 1'b0;
      ref_en  = 1'b0;
      mask    = 1'b1;
      hold    = 1'b1;
      pre_en  = 1'b1;
      pfd_rst = 1'b1;
    end else if (force_holdover) begin
      open    = 1'b0;
      align   = 1'b0;
      park    = 1'b0;
      ref_en  = 1'b0;
      mask    = 1'b1;
      hold    = 1'b1;
      pre_en  = 1'b1;
      pfd_rst = 1'b1;
    end else begin
      open    = open_line;
      align   = aligning && !held;
      park    = parking && !held;
      ref_en  = reference_enable || gate_released;
      mask    = (mask_state && !gate_released) || held;
      hold    = (hold_state && !loop_released && !pump_open) || held;
      pre_en  = (preset_enable && !loop_released) || held;
      pfd_rst = (pfd_reset && !loop_released) || held;
    end
  end

  assign pd       = power_down;
  assign holdover = holdover_state || held || force_holdover;
endmodule
