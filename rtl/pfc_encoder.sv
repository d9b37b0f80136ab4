// Thermometer-to-binary encoder of the flash: captures q on clk's falling edge, counts its ones in two stages and registers d.
`timescale 1ps / 1ps

module pfc_encoder (
    input  logic        rst_n,
    input  logic        clk,
    input  logic [31:1] q,
    output logic [4:0]  d
);

  logic [31:1] captured;
  logic [3:0]  partial [4];

  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + 4'(bits[i]);
  endfunction

  // Every register takes the falling edge, so each stage has a whole period after the capture.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      captured <= '0;
      for (int group = 0; group < 4; group++) partial[group] <= 4'd0;
      d <= 5'd0;
    end else begin
      captured <= q;
      partial[0] <= ones(captured[8:1]);
      partial[1] <= ones(captured[16:9]);
      partial[2] <= ones(captured[24:17]);
      partial[3] <= ones({1'b0, captured[31:25]});
      d <= 5'(partial[0]) + 5'(partial[1]) + 5'(partial[2]) + 5'(partial[3]);
    end
  end

endmodule
