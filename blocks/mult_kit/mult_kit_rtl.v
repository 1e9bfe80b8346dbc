// mult_kit_synth source: p = a * b between registers, for yosys `synth` mapped to the kit's Liberty
// (blocks/mult_kit/synth.ys). Same ports as mult_kit_hand; pd is the capture registers' D (renamed pd0..pd7
// after synthesis so the bench finds it by name).
module mult_kit_synth (CLK, A0, A1, A2, A3, B0, B1, B2, B3, P0, P1, P2, P3, P4, P5, P6, P7);
  input CLK, A0, A1, A2, A3, B0, B1, B2, B3;
  output reg P0, P1, P2, P3, P4, P5, P6, P7;
  reg [3:0] a, b;
  (* keep *) wire [7:0] pd = a * b;
  always @(posedge CLK) begin
    a <= {A3, A2, A1, A0};
    b <= {B3, B2, B1, B0};
    {P7, P6, P5, P4, P3, P2, P1, P0} <= pd;
  end
endmodule
