`timescale 1ns/1ps

// Reset test: random inputs from a fixed seed carry the logic through many states, then an
// asynchronous reset is asserted at a random moment, and every output bit must be known.
module tb_reset;
  localparam int ROUNDS = 40;

  logic       rst_n, reference, clk16, cfg_clk, early, late, missed, we;
  logic [1:0] addr;
  logic [7:0] wdata, rdata;
  logic       open, align, park, ref_en, mask, hold, pre_en, pfd_rst, pd, lock, cal_fail, ref_lost, holdover;
  logic [4:0] preset;
  logic [2:0] band;
  logic [6:0] code;

  int unsigned seed = 32'd20261220;
  real reference_half = 2.0, ring_half = 2.0;
  bit  reference_running = 1, ring_running = 1;
  int  unknowns = 0, checks = 0;

  sulma_logic dut (
    .rst_n(rst_n), .reference(reference), .clk16(clk16), .early(early), .late(late), .missed(missed),
    .cfg_clk(cfg_clk), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .open(open), .align(align), .park(park), .ref_en(ref_en), .mask(mask), .hold(hold), .pre_en(pre_en), .preset(preset), .band(band),
    .code(code), .pfd_rst(pfd_rst), .pd(pd), .lock(lock), .cal_fail(cal_fail), .ref_lost(ref_lost),
    .holdover(holdover)
  );

  // clocks, each of which can stop
  initial begin
    reference = 0;
    forever begin
      #(reference_half);
      if (reference_running)
        reference = ~reference;
    end
  end

  initial begin
    clk16 = 0;
    forever begin
      #(ring_half);
      if (ring_running)
        clk16 = ~clk16;
    end
  end

  initial begin
    cfg_clk = 0;
    forever #10 cfg_clk = ~cfg_clk;
  end

  function automatic int draw(input int low, input int high);
    return low + $urandom(seed) % (high - low + 1);
  endfunction

  // every output bit that is X or Z counts
  task automatic count_unknowns(input string when);
    logic [48:0] outputs;
    int found;
    outputs = {rdata, open, align, park, ref_en, mask, hold, pre_en, preset, band, code, pfd_rst, pd, lock, cal_fail,
               ref_lost, holdover};
    found = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        found++;
    checks++;
    unknowns += found;
    if (found > 0)
      $display("unknown outputs %s: %0d bits, %b", when, found, outputs);
  endtask

  // random inputs for a while
  task automatic wander(input int steps);
    for (int step = 0; step < steps; step++) begin
      early  = draw(0, 7) == 0;
      late   = draw(0, 7) == 0;
      missed = draw(0, 31) == 0;
      addr   = 2'(draw(0, 3));
      wdata  = 8'(draw(0, 255));
      we     = draw(0, 5) == 0;
      if (draw(0, 63) == 0) reference_running = !reference_running;
      if (draw(0, 63) == 0) ring_running = !ring_running;
      if (draw(0, 31) == 0) reference_half = 1.8 + draw(0, 100) * 0.02;
      if (draw(0, 31) == 0) ring_half = 1.4 + draw(0, 100) * 0.02;
      #(draw(1, 200));
    end
  endtask

  initial begin
    // power-up: every flop starts unknown
    rst_n = 1'bx;
    {early, late, missed, we, addr, wdata} = '0;
    #3;
    rst_n = 0;
    #1;
    count_unknowns("after the first reset");
    #200;
    count_unknowns("with reset held and clocks running");

    for (int round = 0; round < ROUNDS; round++) begin
      rst_n = 1;
      reference_running = 1;
      ring_running = 1;
      // long enough, in most rounds, for calibration states and the host timer
      wander(draw(20, 400));
      #(draw(0, 9) * 0.37);
      rst_n = 0;
      #1;
      count_unknowns($sformatf("right after reset in round %0d", round));
      wander(draw(1, 20));
      count_unknowns($sformatf("with reset held in round %0d", round));
    end

    $display("reset test finished: unknowns %0d checks %0d", unknowns, checks);
    $finish;
  end
endmodule
