// Word crossing by a toggle request and acknowledge. The source sends whenever its word differs from the
// last word sent, and holds the sent copy until the destination has taken it.
module word_handshake #(
  parameter int WIDTH = 4
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_word,
  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic [WIDTH-1:0] destination_word
);
  logic [WIDTH-1:0] held;
  logic             request, acknowledge;
  logic             request_sync, acknowledge_sync;

  // source side
  sync_bit ack_sync (.clk(source_clk), .rst_n(source_rst_n), .d(acknowledge), .q(acknowledge_sync));

  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      held    <= '0;
      request <= 1'b0;
    end else if (request == acknowledge_sync && source_word != held) begin
      held    <= source_word;
      request <= ~request;
    end

  // destination side
  sync_bit req_sync (.clk(destination_clk), .rst_n(destination_rst_n), .d(request), .q(request_sync));

  always_ff @(posedge destination_clk or negedge destination_rst_n)
    if (!destination_rst_n) begin
      destination_word <= '0;
      acknowledge      <= 1'b0;
    end else if (request_sync != acknowledge) begin
      destination_word <= held;
      acknowledge      <= request_sync;
    end
endmodule
