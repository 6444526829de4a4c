// Four-bit accumulator that drives a shared bus through three-state buffers

module regbus (
  input            clk,
  input            reset_n,
  input            load,
  input      [3:0] value,
  input            drive,
  output     [3:0] bus
);

  reg [3:0] total;
  reg       enabled;

  // Load or add on every clock edge
  always @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      total   <= 4'd0;
      enabled <= 1'b0;
    end else begin
      total   <= load ? value : total + value;
      enabled <= drive;
    end

  // Drive the bus while enabled
  assign bus = enabled ? total : 4'bz;

endmodule
