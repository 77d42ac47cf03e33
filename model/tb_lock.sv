`timescale 1ns/1fs

// Closed-loop runner: reset with the capacitor at vctrl0, then start-up, calibration and lock.
module tb_lock;
  string params_file;
  real   fref, vctrl0, period, reset_release, lock_time, vctrl_lock, slope, k_loop;
  int    band_override, cycles;
  bit    has_override;
  logic  rst_n, reference, cfg_clk, we;
  logic [1:0] addr;
  logic [7:0] wdata, rdata;
  logic  line_out, lock, cal_fail, ref_lost, holdover, pd;

  sulma_model model (
    .rst_n(rst_n), .reference(reference), .cfg_clk(cfg_clk), .addr(addr), .wdata(wdata), .we(we),
    .rdata(rdata), .line_out(line_out), .lock(lock), .cal_fail(cal_fail), .ref_lost(ref_lost),
    .holdover(holdover), .pd(pd)
  );

  // a plusarg that must be a number when given
  task automatic plusarg_real(input string name, output bit given, output real value);
    string text;
    given = $value$plusargs({name, "=%s"}, text);
    if (given && !model.parameters.is_number(text))
      $fatal(1, "tb_lock: +%s=%s is not a number", name, text);
    value = given ? model.parameters.number(text) : 0.0;
  endtask

  initial begin
    real number;
    bit  given;
    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "tb_lock: +params=FILE is required");
    plusarg_real("fref", given, fref);
    if (!given || fref < 50e6 || fref > 1e9)
      $fatal(1, "tb_lock: +fref=HZ is required, 50 MHz to 1 GHz");
    plusarg_real("vctrl0", given, vctrl0);
    if (!given || vctrl0 < 0.0 || vctrl0 > 2.0)
      $fatal(1, "tb_lock: +vctrl0=VOLTS is required, 0 to 2 V");
    plusarg_real("band_override", has_override, number);
    if (has_override) begin
      if (number != $rtoi(number) || number < 0 || number > 7)
        $fatal(1, "tb_lock: +band_override must be 0 to 7");
      band_override = $rtoi(number);
    end
    cycles = 4000;
    plusarg_real("cycles", given, number);
    if (given) begin
      if (number != $rtoi(number) || number < 1)
        $fatal(1, "tb_lock: +cycles must be a positive whole number");
      cycles = $rtoi(number);
    end

    model.parameters.load(params_file);
    model.line.park_slip = model.parameters.park_slip;
    plusarg_real("park_slip", given, number);
    if (given && (number < 0.0 || number > 1e-9))
      $fatal(1, "tb_lock: +park_slip must be 0 to 1e-9 s");
    if (given)
      model.line.park_slip = number;

    period = 1.0 / fref;
    model.pump.vctrl = vctrl0;
  end

  // reference and host clock
  initial begin
    reference = 0;
    wait (model.parameters.loaded);
    #1.3;
    forever begin
      reference = 1;
      #(period * 0.5e9);
      reference = 0;
      #(period * 0.5e9);
    end
  end

  initial begin
    cfg_clk = 0;
    forever #10 cfg_clk = ~cfg_clk;
  end

  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge cfg_clk);
    addr = address; wdata = data; we = 1;
    @(negedge cfg_clk);
    we = 0;
  endtask

  initial begin
    rst_n = 0; we = 0; addr = 0; wdata = 0;
    lock_time = -1.0;
    wait (model.parameters.loaded);
    #50;
    rst_n = 1;
    reset_release = $realtime * 1e-9;
    // the registers take writes once the host domain's reset has been released
    if (has_override) begin
      #100;
      write_register(2'd1, 8'(8 | band_override));
    end

    fork
      @(posedge lock);
      #(cycles * period * 1e9);
    join_any
    disable fork;
    if (lock) begin
      lock_time  = $realtime * 1e-9 - reset_release;
      vctrl_lock = model.vctrl;
    end else begin
      vctrl_lock = model.vctrl;
    end

    slope  = (1.0 / model.parameters.ring_frequency(model.band, vctrl_lock + 1e-3)
            - 1.0 / model.parameters.ring_frequency(model.band, vctrl_lock - 1e-3)) / 2e-3;
    k_loop = model.parameters.pfd_gain * 16.0 * model.parameters.pump_current(model.code)
           * (slope < 0.0 ? -slope : slope) / model.parameters.cap;

    $display("lock_time_s = %.6e", lock_time);
    $display("cal_fail = %0d", cal_fail);
    $display("band = %0d", model.band);
    $display("preset_code = %0d", model.preset);
    $display("pump_code = %0d", model.code);
    $display("vctrl_lock = %.5f", vctrl_lock);
    $display("k_loop = %.5f", k_loop);
    $display("runt_count = %0d", model.line.runt_count);
    $finish;
  end
endmodule
