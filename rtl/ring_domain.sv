// Ring domain on clk16 (f/16): the frequency counters, the loss-of-reference detector and the
// calibration pump window. Both edges of clk16 are counted so that a count resolves f/8.
module ring_domain #(
  parameter int COUNT_WIDTH = 12,
  parameter int LOSS_CYCLES = 8,
  parameter int PUMP_PULSES = 4
) (
  input  logic                   clk16,
  input  logic                   rst_n,
  input  logic                   reference_quarter,  // reference / 4, toggles every second reference edge
  input  logic                   pump_request,       // toggle from the control domain
  input  logic                   host_saw_loss,      // level from the host domain
  output logic [COUNT_WIDTH-1:0] rise_gray,
  output logic [COUNT_WIDTH-1:0] fall_gray,
  output logic                   pump_open,
  output logic                   pump_acknowledge,
  output logic                   reference_lost,
  output logic                   reference_present
);
  logic rise_rst_n, fall_rst_n;
  logic quarter_sync, quarter_last;
  logic host_saw_sync, request_sync;
  logic [$clog2(LOSS_CYCLES+1)-1:0] quiet;
  logic [$clog2(PUMP_PULSES+1)-1:0] pulses_left;

  // counters on both edges
  reset_sync rise_reset (.clk(clk16),  .rst_n(rst_n), .rst_sync_n(rise_rst_n));
  reset_sync fall_reset (.clk(~clk16), .rst_n(rst_n), .rst_sync_n(fall_rst_n));
  gray_counter #(.WIDTH(COUNT_WIDTH)) rise_counter (.clk(clk16),  .rst_n(rise_rst_n), .gray(rise_gray));
  gray_counter #(.WIDTH(COUNT_WIDTH)) fall_counter (.clk(~clk16), .rst_n(fall_rst_n), .gray(fall_gray));

  // loss of reference
  sync_bit quarter_sync_bit (.clk(clk16), .rst_n(rise_rst_n), .d(reference_quarter), .q(quarter_sync));
  sync_bit host_sync_bit    (.clk(clk16), .rst_n(rise_rst_n), .d(host_saw_loss),     .q(host_saw_sync));

  always_ff @(posedge clk16 or negedge rise_rst_n)
    if (!rise_rst_n) begin
      quarter_last   <= 1'b0;
      quiet          <= '0;
      reference_lost <= 1'b0;
    end else begin
      quarter_last <= quarter_sync;
      if (quarter_sync != quarter_last)
        quiet <= '0;
      else if (quiet != $bits(quiet)'(LOSS_CYCLES))
        quiet <= quiet + 1'b1;

      // The flag is held until the host has seen it, however short the loss was.
      if (quiet == $bits(quiet)'(LOSS_CYCLES))
        reference_lost <= 1'b1;
      else if (host_saw_sync && quiet == '0)
        reference_lost <= 1'b0;
    end

  assign reference_present = ~reference_lost;

  // calibration pump: exactly PUMP_PULSES gate pulses, opened on the rising edge of clk16, which
  // falls between the gate's clear and the next natural edge
  sync_bit request_sync_bit (.clk(clk16), .rst_n(rise_rst_n), .d(pump_request), .q(request_sync));

  always_ff @(posedge clk16 or negedge rise_rst_n)
    if (!rise_rst_n) begin
      pump_open        <= 1'b0;
      pump_acknowledge <= 1'b0;
      pulses_left      <= '0;
    end else if (pump_open) begin
      if (pulses_left == '0) begin
        pump_open        <= 1'b0;
        pump_acknowledge <= request_sync;
      end else begin
        pulses_left <= pulses_left - 1'b1;
      end
    end else if (request_sync != pump_acknowledge) begin
      pump_open   <= 1'b1;
      pulses_left <= $bits(pulses_left)'(PUMP_PULSES - 1);
    end
endmodule
