// ----------------------------------------------------------------------
// block_tb.v    Sums, carries and parity of the routed block's netlist
// ----------------------------------------------------------------------
`timescale 1ns/10ps
module block_tb;
  localparam RANDOM = 300;

  reg         clk = 1'b0;
  reg         rst_n = 1'b0;
  reg  [15:0] a = 16'd0;
  reg  [15:0] b = 16'd0;
  wire [15:0] s;
  wire        co, parity;

  glean_block dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .s(s), .co(co), .parity(parity));

  always #20 clk = ~clk;

  integer seed = 19;
  integer vectors = 0;
  integer errors = 0;
  integer index;
  reg [16:0] total;

  // one vector: inputs at a falling edge, result two rising edges later
  task apply(input [15:0] x, input [15:0] y);
    begin
      @(negedge clk);
      a = x;
      b = y;
      @(posedge clk);
      @(posedge clk);
      #1;
      total = x + y;
      vectors = vectors + 1;
      if ({co, s} !== total || parity !== ~(^total[15:0])) begin
        errors = errors + 1;
        if (errors <= 5)
          $display("block_tb: %h + %h gave co %b s %h parity %b, expected %h parity %b",
                   x, y, co, s, parity, total, ~(^total[15:0]));
      end
    end
  endtask

  initial begin
    @(negedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // the full carry chain, both ways
    apply(16'h0000, 16'h0000);
    apply(16'hffff, 16'h0001);
    apply(16'h0001, 16'hffff);
    apply(16'hffff, 16'hffff);
    apply(16'haaaa, 16'h5555);
    apply(16'h8000, 16'h8000);
    for (index = 0; index < RANDOM; index = index + 1)
      apply($random(seed), $random(seed));

    $display("block_tb: %0d vectors, %0d errors", vectors, errors);
    $finish;
  end
endmodule
