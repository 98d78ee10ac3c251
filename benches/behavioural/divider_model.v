// Divide by 5 + nsel, one more when mc is high on the third clock of the cycle

module divider_model (input [3:0] in, output reg [0:0] out);
  wire clk = in[3];
  wire [1:0] nsel = in[2:1];
  wire mc = in[0];
  reg [3:0] count = 4'd0;
  reg [3:0] length = 4'd5;
  initial out = 1'b0;
  always @(posedge clk) begin
    if (count == 4'd2) length <= 4'd5 + {2'd0, nsel} + {3'd0, mc};
    if (count + 4'd1 >= length) begin
      count <= 4'd0;
      out <= 1'b1;
    end else begin
      count <= count + 4'd1;
      if (count == 4'd1) out <= 1'b0;
    end
  end
endmodule
