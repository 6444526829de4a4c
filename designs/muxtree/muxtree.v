// Eight-to-one selector, four bits wide, as a tree of two-input muxes

module muxtree (
  input  [31:0] data,
  input  [2:0]  select,
  output [3:0]  out
);

  wire [3:0] level1 [0:3];
  wire [3:0] level2 [0:1];

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : first
      assign level1[i] = select[0] ? data[8*i+7:8*i+4] : data[8*i+3:8*i];
    end
    for (i = 0; i < 2; i = i + 1) begin : second
      assign level2[i] = select[1] ? level1[2*i+1] : level1[2*i];
    end
  endgenerate

  assign out = select[2] ? level2[1] : level2[0];

endmodule
