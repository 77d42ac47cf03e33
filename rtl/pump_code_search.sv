// Picks the pump code for the loop gain target from the two calibration counts. Each pulse of the
// step pumped at PUMP_CODE lasts half a clk16 period, so the loop gain at that code is
// 2 (before - after) / (pulses before). Taking the change against the count before the step also
// makes up, to second order, for the pulses lengthening as the ring slows during the step.
// Icp follows octave[code >> 5] * (35 + code[4:0]), so the gain at any other code scales with the
// ratio of currents. A successive approximation over the seven code bits finds the lowest code
// whose gain reaches TARGET_Q12 / 4096.
module pump_code_search #(
  parameter int COUNT_WIDTH = 12,
  parameter int PUMP_PULSES = 4,
  parameter int PUMP_CODE   = 0,
  parameter int TARGET_Q12  = 556,
  parameter int OCTAVE_0    = 100,
  parameter int OCTAVE_1    = 194,
  parameter int OCTAVE_2    = 375,
  parameter int OCTAVE_3    = 729
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [COUNT_WIDTH-1:0] count_before,
  input  logic [COUNT_WIDTH-1:0] count_after,
  output logic [6:0]             code,
  output logic                   done
);
  logic [6:0]  accumulated, trial;
  logic [2:0]  bit_index;
  logic        searching, finishing, meets;
  logic [47:0] left_side, right_side;

  function automatic logic [15:0] current(input logic [6:0] value);
    logic [15:0] octave;
    case (value[6:5])
      2'd0: octave = 16'(OCTAVE_0);
      2'd1: octave = 16'(OCTAVE_1);
      2'd2: octave = 16'(OCTAVE_2);
      default: octave = 16'(OCTAVE_3);
    endcase
    return octave * (16'd35 + 16'(value[4:0]));
  endfunction

  assign trial = finishing ? accumulated : accumulated | (7'd1 << bit_index);

  // gain at trial >= target, both sides scaled by 4096 pulses before current(PUMP_CODE)
  assign left_side  = 48'(2) * 48'(count_before - count_after) * 48'(current(trial)) * 48'(4096);
  assign right_side = 48'(TARGET_Q12) * 48'(PUMP_PULSES) * 48'(count_before) * 48'(current(7'(PUMP_CODE)));
  assign meets      = count_before > count_after && left_side >= right_side;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulated <= '0;
      bit_index   <= 3'd6;
      searching   <= 1'b0;
      finishing   <= 1'b0;
      code        <= 7'(PUMP_CODE);
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        accumulated <= '0;
        bit_index   <= 3'd6;
        searching   <= 1'b1;
        finishing   <= 1'b0;
      end else if (searching) begin
        if (!meets)
          accumulated <= trial;
        if (bit_index == 3'd0) begin
          searching <= 1'b0;
          finishing <= 1'b1;
        end else begin
          bit_index <= bit_index - 1'b1;
        end
      end else if (finishing) begin
        if (accumulated == 7'd0 && meets)
          code <= 7'd0;
        else if (accumulated == 7'd127)
          code <= 7'd127;  // also where no step was seen
        else
          code <= accumulated + 1'b1;
        finishing <= 1'b0;
        done      <= 1'b1;
      end
    end
endmodule
