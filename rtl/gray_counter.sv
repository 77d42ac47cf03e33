// Free-running binary counter with a registered Gray copy for crossing
module gray_counter #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next;

  assign next = count + 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end
endmodule
