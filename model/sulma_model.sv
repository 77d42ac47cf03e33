`timescale 1ns/1fs

// Real-number model of SULMA around its logic: the line with its select and dividers, the v2i, the PFD
// and pump with the capacitor and preset DAC, and the logic itself. Runt assertions live in the line;
// the mode assertion watches the register port, where MODE 0 to 2 is illegal.
module sulma_model (
  input  logic       rst_n,
  input  logic       reference,
  input  logic       cfg_clk,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       line_out,
  output logic       lock,
  output logic       cal_fail,
  output logic       ref_lost,
  output logic       holdover,
  output logic       pd
);
  logic       clk16, early, late, missed, open, align, park, ref_en, mask, hold, pre_en, pfd_rst;
  logic [4:0] preset;
  logic [2:0] band;
  logic [6:0] code;
  real        vctrl, tail_vctrl, ring_gate_time, reference_gate_time, clear_time;
  int         ring_gate_count, reference_gate_count, clear_count;
  int         illegal_mode_count = 0;
  logic [1:0] mode_seen;

  sulma_parameters parameters ();

  sulma_logic logic_core (
    .rst_n(rst_n), .reference(reference), .clk16(clk16), .early(early), .late(late), .missed(missed),
    .cfg_clk(cfg_clk), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .open(open), .align(align), .park(park), .ref_en(ref_en), .mask(mask), .hold(hold), .pre_en(pre_en), .preset(preset), .band(band),
    .code(code), .pfd_rst(pfd_rst), .pd(pd), .lock(lock), .cal_fail(cal_fail), .ref_lost(ref_lost),
    .holdover(holdover)
  );

  sulma_v2i v2i (.vctrl(vctrl), .tail_vctrl(tail_vctrl));

  sulma_line line (
    .reference(reference), .ref_en(ref_en), .open(open), .align(align), .park(park), .mask(mask), .pd(pd), .band(band), .vctrl(tail_vctrl),
    .line_out(line_out), .clk16(clk16), .missed(missed),
    .ring_gate_time(ring_gate_time), .ring_gate_count(ring_gate_count),
    .reference_gate_time(reference_gate_time), .reference_gate_count(reference_gate_count),
    .clear_time(clear_time), .clear_count(clear_count)
  );

  sulma_pump pump (
    .hold(hold), .pre_en(pre_en), .pfd_rst(pfd_rst), .pd(pd), .preset(preset), .code(code),
    .ring_gate_time(ring_gate_time), .ring_gate_count(ring_gate_count),
    .reference_gate_time(reference_gate_time), .reference_gate_count(reference_gate_count),
    .clear_time(clear_time), .clear_count(clear_count), .vctrl(vctrl), .early(early), .late(late)
  );

  // mode assertion, on the mode the register port has set
  always @(posedge cfg_clk or negedge rst_n)
    if (!rst_n)
      mode_seen <= 2'd1;
    else if (we && addr == 2'd0) begin
      if (mode_seen == 2'd0 && wdata[1:0] == 2'd2) begin
        illegal_mode_count++;
        $display("ASSERTION illegal mode change: power-down to forced holdover at %.4f us", $realtime * 1e-3);
      end else if (wdata[1:0] != 2'd3) begin
        mode_seen <= wdata[1:0];
      end
    end
endmodule
