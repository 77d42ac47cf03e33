// Start-up and calibration sequencer in the control domain (reference / 2). After a bias settle time
// with the line open it closes the line and counts the free ring with injection off: a successive
// approximation on the band, then on the preset code (keeping the lowest preset at which the ring is
// still fast), then the pump code from two counts around a pumped step. It then re-phases the running
// ring onto the reference (align, one parked injection, the loop released three laps later) and tracks.
// A missed window, a reference lost in the re-phase or forced holdover leaves the ring running free on
// the preset DAC, and the return repeats the preset search before re-phasing.
module sequencer #(
  parameter int COUNT_WIDTH   = 12,
  parameter int SETTLE_CYCLES = 50,
  parameter int GAP_CYCLES    = 4,
  parameter int PRESET_CYCLES = 10,
  parameter int BAND_PRESET   = 4,
  parameter int BAND_WINDOW   = 32,
  parameter int PRESET_WINDOW = 64,
  parameter int FINAL_WINDOW  = 128,
  parameter int PUMP_PULSES   = 4,
  parameter int PUMP_CODE     = 0,
  parameter int TARGET_Q12    = 556
) (
  input  logic                   clk,
  input  logic                   rst_n,

  // host domain, synchronised
  input  logic                   run,
  input  logic                   restart_request,
  input  logic                   power_cycle,
  input  logic                   forced_holdover,
  input  logic                   timeout_holdover,
  input  logic [3:0]             band_override,

  // ring domain, synchronised
  input  logic [COUNT_WIDTH-1:0] rise_gray,
  input  logic [COUNT_WIDTH-1:0] fall_gray,
  input  logic                   pump_acknowledge,
  input  logic                   reference_present,

  // analog core
  input  logic                   missed,
  input  logic                   early,
  input  logic                   late,

  // ring domain and release steps, raw
  input  logic                   ring_lost,
  input  logic                   loop_released,

  output logic                   open_line,
  output logic                   reference_enable,
  output logic                   mask,
  output logic                   hold,
  output logic                   preset_enable,
  output logic                   pfd_reset,
  output logic [4:0]             preset,
  output logic [2:0]             band,
  output logic [6:0]             code,
  output logic                   rephase_go,
  output logic                   miss_hold,
  output logic                   loss_hold,
  output logic [3:0]             rephase_misses,
  output logic                   holdover,
  output logic                   cal_fail,
  output logic                   calibrated,
  output logic                   heartbeat,
  output logic                   pump_request,
  output logic                   restart_acknowledge,
  output logic                   injecting,
  output logic                   skipped,
  output logic                   exact,
  output logic                   quiet
);
  typedef enum logic [4:0] {
    PARK, SETTLE, CLOSE, BAND_TRIAL, BAND_CHECK, BAND_BOTTOM, BAND_TOP, PRESET_TRIAL, PRESET_CHECK,
    K_PUMP, K_COUNT, K_SOLVE, PRESET_WAIT, TRACK, HOLDOVER, FAILED
  } state_t;

  state_t state;
  logic [7:0]             timer;
  logic [7:0]             measure_timer;
  logic [7:0]             window;
  logic                   measuring, measure_done;
  logic [COUNT_WIDTH-1:0] total, start_total, last_total, measured;
  logic [COUNT_WIDTH-1:0] count_before, count_after;
  logic [4:0]             accumulated, bit_mask, preset_result;
  logic                   returning, fast, miss_clear;
  logic [4:0]             heartbeat_count;
  logic                   rephasing, rephase_start, released_sync, loss_sync;
  logic [5:0]             miss_binary, miss_gray, miss_gray_sync, miss_seen, miss_last, miss_step;
  logic                   search_start, search_done;
  logic [6:0]             search_code;
  logic                   miss_sync, miss_clear_n;
  logic [2:0]             band_kept;
  logic [4:0]             preset_kept;

  // counts of both clk16 edges
  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    for (int i = COUNT_WIDTH - 1; i >= 0; i--)
      gray_to_binary[i] = (i == COUNT_WIDTH - 1) ? gray[i] : gray_to_binary[i+1] ^ gray[i];
  endfunction

  assign total        = gray_to_binary(rise_gray) + gray_to_binary(fall_gray);
  assign measured     = total - start_total;
  assign measure_done = measuring && measure_timer == 8'd0;
  assign fast         = measured > COUNT_WIDTH'(4 * window);
  assign band_kept    = fast ? accumulated[2:0] : band;
  assign preset_kept  = fast ? accumulated : preset;

  // Missed window: mask and hold at once, without waiting for a clock that may have stopped. The
  // flop is clocked by the rising edge of missed and cleared by reset or by the sequencer. Misses from
  // the start of a re-phase until the loop is released are counted instead. The re-phase level changes
  // at a control edge while the line is masked, or on a falling reference edge, half a reference period
  // from every window of the aligned ring, so it is steady when missed rises.
  assign miss_clear_n = rst_n && !miss_clear;
  assign rephasing    = rephase_go && !loop_released;

  always_ff @(posedge missed or negedge miss_clear_n)
    if (!miss_clear_n)
      miss_hold <= 1'b0;
    else if (!rephasing)
      miss_hold <= 1'b1;

  sync_bit miss_sync_bit (.clk(clk), .rst_n(rst_n), .d(miss_hold), .q(miss_sync));

  // re-phase misses, counted on missed itself because the reference may have stopped
  always_ff @(posedge missed or negedge rst_n)
    if (!rst_n) begin
      miss_binary <= '0;
      miss_gray   <= '0;
    end else if (rephasing) begin
      miss_binary <= miss_binary + 1'b1;
      miss_gray   <= (miss_binary + 1'b1) ^ ((miss_binary + 1'b1) >> 1);
    end

  sync_bit #(.WIDTH(6)) miss_count_sync (.clk(clk), .rst_n(rst_n), .d(miss_gray), .q(miss_gray_sync));

  // A reference lost in the re-phase leaves the park waiting on the parked backstop every lap and the
  // control clock stopped, so the loss detector's flag holds the ring in holdover without a clock, as a
  // missed window does outside the re-phase. rephase_go changes only at a control edge, which also
  // toggles reference / 4, and the flag rises no sooner than 8 clk16 cycles after such a toggle.
  always_ff @(posedge ring_lost or negedge miss_clear_n)
    if (!miss_clear_n)
      loss_hold <= 1'b0;
    else if (rephase_go)
      loss_hold <= 1'b1;

  sync_bit #(.WIDTH(2)) loss_sync_bit (
    .clk(clk), .rst_n(rst_n), .d({loss_hold, loop_released}), .q({loss_sync, released_sync})
  );

  // pump code
  pump_code_search #(
    .COUNT_WIDTH(COUNT_WIDTH), .PUMP_PULSES(PUMP_PULSES), .PUMP_CODE(PUMP_CODE), .TARGET_Q12(TARGET_Q12)
  ) code_search (
    .clk(clk), .rst_n(rst_n), .start(search_start), .count_before(count_before), .count_after(count_after),
    .code(search_code), .done(search_done)
  );

  // lock detector inputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_total <= '0;
      exact      <= 1'b0;
    end else begin
      last_total <= total;
      exact      <= total - last_total == COUNT_WIDTH'(4);
    end

  assign quiet     = !early && !late;
  assign skipped   = miss_sync;
  assign injecting = state == TRACK && released_sync;

  // misses in the last re-phase, saturating
  function automatic logic [5:0] gray_to_count(input logic [5:0] gray);
    for (int i = 5; i >= 0; i--)
      gray_to_count[i] = (i == 5) ? gray[i] : gray_to_count[i+1] ^ gray[i];
  endfunction

  assign miss_seen = gray_to_count(miss_gray_sync);
  assign miss_step = miss_seen - miss_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      miss_last      <= '0;
      rephase_misses <= '0;
    end else begin
      miss_last <= miss_seen;
      if (rephase_start)
        rephase_misses <= '0;
      else if (miss_step >= 6'd15 || 6'(rephase_misses) + miss_step >= 6'd15)
        rephase_misses <= 4'd15;
      else
        rephase_misses <= rephase_misses + 4'(miss_step);
    end

  // heartbeat for the host's no-reference timer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      heartbeat_count <= '0;
    else
      heartbeat_count <= heartbeat_count + 1'b1;

  assign heartbeat = heartbeat_count[4];

  // sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state               <= PARK;
      timer               <= '0;
      measuring           <= 1'b0;
      measure_timer       <= '0;
      window              <= '0;
      start_total         <= '0;
      count_before        <= '0;
      count_after         <= '0;
      accumulated         <= '0;
      bit_mask            <= '0;
      returning           <= 1'b0;
      band                <= 3'd4;
      preset              <= 5'd16;
      preset_result       <= 5'd16;
      code                <= 7'(PUMP_CODE);
      cal_fail            <= 1'b0;
      calibrated          <= 1'b0;
      pump_request        <= 1'b0;
      restart_acknowledge <= 1'b0;
      search_start        <= 1'b0;
      miss_clear          <= 1'b0;
      rephase_start       <= 1'b0;
      rephase_go          <= 1'b0;
    end else begin
      search_start  <= 1'b0;
      miss_clear    <= 1'b0;
      rephase_start <= 1'b0;

      // rephase_go clears the release flops asynchronously, so it comes from a flop that is high
      // exactly while the state is TRACK and not from a decode of the state, which could glitch. It is
      // assigned only where TRACK is entered or left, because a default low followed by a high in the
      // same cycle pulses it in simulation and steps the release flops.

      // measurement window: GAP_CYCLES to settle, then the count
      if (measuring) begin
        if (measure_timer == 8'(window))
          start_total <= total;
        if (measure_timer == 8'd0)
          measuring <= 1'b0;
        else
          measure_timer <= measure_timer - 1'b1;
      end

      if (!run) begin
        state      <= PARK;
        rephase_go <= 1'b0;
        measuring  <= 1'b0;
        cal_fail   <= 1'b0;
        calibrated <= 1'b0;
        returning  <= 1'b0;
      end else if (restart_request != restart_acknowledge || state == PARK) begin
        // The bias settles with the line open only after a power-down. A calibration restarted after a
        // loss of the reference counts the ring that is running.
        restart_acknowledge <= restart_request;
        if (power_cycle || state == PARK) begin
          state <= SETTLE;
          timer <= 8'(SETTLE_CYCLES);
        end else begin
          state <= CLOSE;
          timer <= 8'd2;
        end
        rephase_go <= 1'b0;
        measuring  <= 1'b0;
        cal_fail   <= 1'b0;
        calibrated <= 1'b0;
        returning  <= 1'b0;
        miss_clear <= 1'b1;
      end else if (calibrated && state != HOLDOVER
                   && (timeout_holdover || ((miss_sync || loss_sync) && state == TRACK))) begin
        state      <= HOLDOVER;
        rephase_go <= 1'b0;
        measuring <= 1'b0;
      end else begin
        case (state)
          SETTLE:
            if (timer == 8'd0) begin
              state <= CLOSE;
              timer <= 8'd2;
            end else begin
              timer <= timer - 1'b1;
            end

          CLOSE:
            if (timer != 8'd0) begin
              timer <= timer - 1'b1;
            end else if (band_override[3]) begin
              band <= band_override[2:0];
              start_preset_search();
            end else begin
              accumulated <= '0;
              bit_mask    <= 5'd4;
              band        <= 3'd4;
              preset      <= 5'(BAND_PRESET);
              start_measure(BAND_WINDOW);
              state       <= BAND_TRIAL;
            end

          // Successive approximation for the highest band that is slow at a low preset. The next band
          // up is then fast there, which keeps the target below this band's top: the measured bands
          // overlap by as little as 7 preset codes (ss), so a trial at mid preset can leave the target
          // between one band's top and the next band's middle.
          BAND_TRIAL:
            if (measure_done) begin
              accumulated <= 5'(band_kept);
              if (bit_mask == 5'd1) begin
                band   <= band_kept;
                preset <= 5'd16;
                state  <= BAND_CHECK;
                start_measure(PRESET_WINDOW);
              end else begin
                band     <= band_kept | 3'(bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
                start_measure(BAND_WINDOW);
              end
            end

          // The band is counted at mid preset over a preset window, which serves as the first trial of
          // the preset search. The ends of the range are checked at their end presets.
          BAND_CHECK:
            if (measure_done) begin
              if (!fast && band == 3'd7) begin
                preset <= 5'd31;
                state  <= BAND_TOP;
                start_measure(BAND_WINDOW);
              end else if (!fast) begin
                accumulated <= 5'd16;
                bit_mask    <= 5'd8;
                preset      <= 5'd24;
                state       <= PRESET_TRIAL;
                start_measure(PRESET_WINDOW);
              end else if (band == 3'd0) begin
                preset <= 5'd0;
                state  <= BAND_BOTTOM;
                start_measure(BAND_WINDOW);
              end else begin
                accumulated <= 5'd0;
                bit_mask    <= 5'd8;
                preset      <= 5'd8;
                state       <= PRESET_TRIAL;
                start_measure(PRESET_WINDOW);
              end
            end

          // band 0 was fast at preset 16, so the preset search can start at 8
          BAND_BOTTOM:
            if (measure_done) begin
              if (fast) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                accumulated <= 5'd0;
                bit_mask    <= 5'd8;
                preset      <= 5'd8;
                state       <= PRESET_TRIAL;
                start_measure(PRESET_WINDOW);
              end
            end

          // band 7 was slow at preset 16, so the preset search can start at 24
          BAND_TOP:
            if (measure_done) begin
              if (!fast) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                accumulated <= 5'd16;
                bit_mask    <= 5'd8;
                preset      <= 5'd24;
                state       <= PRESET_TRIAL;
                start_measure(PRESET_WINDOW);
              end
            end

          // successive approximation: the highest preset that is slow, then one above it
          PRESET_TRIAL:
            if (measure_done) begin
              accumulated <= preset_kept;
              if (bit_mask == 5'd1) begin
                preset <= preset_kept == 5'd0 ? 5'd0 : preset_kept == 5'd31 ? 5'd31 : preset_kept + 1'b1;
                state  <= PRESET_CHECK;
                start_measure(FINAL_WINDOW);
              end else begin
                preset   <= preset_kept | (bit_mask >> 1);
                bit_mask <= bit_mask >> 1;
                start_measure(PRESET_WINDOW);
              end
            end

          // A slow result can only be preset 0, which the approximation never tries. Preset 1 was
          // counted fast there, so it is kept, and the step is pumped from the preset just counted.
          PRESET_CHECK:
            if (measure_done) begin
              if (fast || preset != 5'd31) begin
                count_before  <= measured;
                preset_result <= fast ? preset : preset + 1'b1;
                if (returning) begin
                  preset <= fast ? preset : preset + 1'b1;
                  state  <= PRESET_WAIT;
                  timer  <= 8'(PRESET_CYCLES);
                end else begin
                  state        <= K_PUMP;
                  code         <= 7'(PUMP_CODE);
                  pump_request <= ~pump_request;
                end
              end else if (!band_override[3] && band != 3'd7) begin
                // the target lies above this band's top, where the bands overlap little
                band <= band + 1'b1;
                start_preset_search();
              end else begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end
            end

          K_PUMP:
            if (pump_acknowledge == pump_request) begin
              state <= K_COUNT;
              start_measure(FINAL_WINDOW);
            end

          K_COUNT:
            if (measure_done) begin
              count_after  <= measured;
              search_start <= 1'b1;
              state        <= K_SOLVE;
            end

          K_SOLVE:
            if (search_done) begin
              code       <= search_code;
              preset     <= preset_result;
              calibrated <= 1'b1;
              state      <= PRESET_WAIT;
              timer      <= 8'(PRESET_CYCLES);
            end

          // The ring runs on, masked, while the preset DAC brings vctrl back from the calibration step
          // (76 ns for a full-scale change at ss), so the parked lap does not start on a control voltage
          // still on its way.
          PRESET_WAIT:
            if (timer != 8'd0) begin
              timer <= timer - 1'b1;
            end else if (forced_holdover) begin
              state <= HOLDOVER;
            end else begin
              // no miss_clear here: a reference that stops within the next control cycle would leave
              // the clear on and the loss hold blind
              rephase_go    <= 1'b1;
              rephase_start <= 1'b1;
              state         <= TRACK;
            end

          // the release steps align, park and release the loop on the reference's falling edges
          TRACK:
            if (forced_holdover) begin
              state      <= HOLDOVER;
              rephase_go <= 1'b0;
            end

          HOLDOVER:
            if (!forced_holdover && !timeout_holdover && reference_present) begin
              returning  <= 1'b1;
              miss_clear <= 1'b1;
              start_preset_search();
            end

          default: ;
        endcase
      end
    end

  task automatic start_measure(input int length);
    measuring     <= 1'b1;
    window        <= 8'(length);
    measure_timer <= 8'(GAP_CYCLES + length);
  endtask

  task automatic start_preset_search();
    accumulated <= '0;
    bit_mask    <= 5'd16;
    preset      <= 5'd16;
    state       <= PRESET_TRIAL;
    start_measure(PRESET_WINDOW);
  endtask

  // outputs by state
  always_comb begin
    open_line        = 1'b0;
    reference_enable = 1'b0;
    mask             = 1'b1;
    hold             = 1'b1;
    preset_enable    = 1'b1;
    pfd_reset        = 1'b1;
    holdover         = 1'b0;
    case (state)
      PARK, SETTLE: open_line = 1'b1;
      K_PUMP:  begin preset_enable = 1'b0; pfd_reset = 1'b0; end
      K_COUNT, K_SOLVE: preset_enable = 1'b0;
      HOLDOVER: holdover = 1'b1;
      default: ;
    endcase
  end
endmodule
