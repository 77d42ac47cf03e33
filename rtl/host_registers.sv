// Register block and mode state machine on cfg_clk. Power-down and the no-reference timeout are
// carried out here, so they work while the reference, and with it the control clock, is stopped.
// MODE 0 to 2 is refused, because forced holdover has no frequency to hold after a power-down.
module host_registers #(
  parameter int POWER_DOWN_DELAY = 4,
  parameter int TIMEOUT_CYCLES   = 128
) (
  input  logic       cfg_clk,
  input  logic       rst_n,
  input  logic [1:0] address,
  input  logic [7:0] write_data,
  input  logic       write_enable,
  output logic [7:0] read_data,

  // status from the other domains, already synchronised
  input  logic       lock_sync,
  input  logic       cal_fail_sync,
  input  logic       holdover_state_sync,  // the sequencer in holdover
  input  logic       miss_hold_sync,       // the missed-window hold
  input  logic       loss_hold_sync,       // the hold on a reference lost in a re-phase
  input  logic [3:0] rephase_misses,
  input  logic       ring_lost_sync,
  input  logic       heartbeat_sync,
  input  logic       calibrated_sync,
  input  logic       restart_acknowledge_sync,
  input  logic [2:0] band_result,

  output logic [1:0] mode,
  output logic [3:0] band_override,     // {override, band}
  output logic       run,
  output logic       restart_request,   // toggle
  output logic       power_cycle,       // the pending restart follows a power-down
  output logic       forced_holdover,
  output logic       force_open,
  output logic       force_holdover,
  output logic       power_down,
  output logic       reference_lost,
  output logic       host_saw_loss
);
  localparam logic [1:0] MODE_ADDRESS = 2'd0, BAND_ADDRESS = 2'd1, STATUS_ADDRESS = 2'd2;

  logic [$clog2(POWER_DOWN_DELAY+1)-1:0] power_down_count;
  logic [$clog2(TIMEOUT_CYCLES+1)-1:0]   silent;
  logic heartbeat_last, timed_out, expire;
  logic [2:0] band_read;

  // registers
  always_ff @(posedge cfg_clk or negedge rst_n)
    if (!rst_n) begin
      mode            <= 2'd1;
      band_override   <= 4'd0;
      restart_request <= 1'b0;
    end else begin
      if (write_enable && address == MODE_ADDRESS) begin
        if (write_data[1:0] != 2'd3 && !(mode == 2'd0 && write_data[1:0] == 2'd2)) begin
          mode <= write_data[1:0];
          if (mode == 2'd0 && write_data[1:0] != 2'd0)
            restart_request <= ~restart_request;
        end
      end else if (expire && !calibrated_sync) begin
        // calibration starts again when the reference arrives
        restart_request <= ~restart_request;
      end
      if (write_enable && address == BAND_ADDRESS)
        band_override <= write_data[3:0];
    end

  assign run             = mode != 2'd0;
  assign forced_holdover = mode == 2'd2;

  // power-down: the line is opened with the reference gated low first, the tails go off after
  always_ff @(posedge cfg_clk or negedge rst_n)
    if (!rst_n) begin
      power_down_count <= '0;
      power_down       <= 1'b0;
    end else if (mode != 2'd0) begin
      power_down_count <= '0;
      power_down       <= 1'b0;
    end else if (power_down_count != $bits(power_down_count)'(POWER_DOWN_DELAY)) begin
      power_down_count <= power_down_count + 1'b1;
    end else begin
      power_down <= 1'b1;
    end

  // A restart that follows a power-down keeps the line open until the sequencer has taken it. A restart
  // of a calibration that the reference's loss cut short leaves the ring running.
  always_ff @(posedge cfg_clk or negedge rst_n)
    if (!rst_n)
      power_cycle <= 1'b0;
    else if (mode == 2'd0)
      power_cycle <= 1'b1;
    else if (restart_request == restart_acknowledge_sync)
      power_cycle <= 1'b0;

  assign force_open = mode == 2'd0 || (power_cycle && restart_request != restart_acknowledge_sync);

  // no-reference timer on the control domain's heartbeat
  assign expire = heartbeat_sync == heartbeat_last && mode != 2'd0 && silent == $bits(silent)'(TIMEOUT_CYCLES - 1);

  always_ff @(posedge cfg_clk or negedge rst_n)
    if (!rst_n) begin
      heartbeat_last <= 1'b0;
      silent         <= '0;
      timed_out      <= 1'b0;
      force_holdover <= 1'b0;
    end else begin
      heartbeat_last <= heartbeat_sync;
      if (heartbeat_sync != heartbeat_last || mode == 2'd0) begin
        silent    <= '0;
        timed_out <= 1'b0;
      end else if (silent != $bits(silent)'(TIMEOUT_CYCLES)) begin
        silent <= silent + 1'b1;
        if (silent == $bits(silent)'(TIMEOUT_CYCLES - 1))
          timed_out <= 1'b1;
      end

      // A calibrated loop closes on its own edge in holdover, and the control domain takes the
      // holdover over once its clock runs again. Power-down ends it, because the sequencer
      // restarts uncalibrated and never enters holdover to take it over.
      if (mode == 2'd0)
        force_holdover <= 1'b0;
      else if (expire && calibrated_sync)
        force_holdover <= 1'b1;
      else if (force_holdover && !timed_out && holdover_state_sync)
        force_holdover <= 1'b0;
    end

  // status
  assign reference_lost = ring_lost_sync || timed_out;
  assign host_saw_loss  = ring_lost_sync;

  assign band_read = band_override[3] ? band_override[2:0] : band_result;

  assign read_data = address == MODE_ADDRESS   ? {6'd0, mode}
                   : address == BAND_ADDRESS   ? {4'd0, band_override[3], band_read}
                   : address == STATUS_ADDRESS ? {rephase_misses,
                                                  holdover_state_sync || miss_hold_sync || loss_hold_sync || force_holdover,
                                                  reference_lost, cal_fail_sync, lock_sync}
                   : 8'd0;
endmodule
