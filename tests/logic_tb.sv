// RTL smoke test of dac_logic (Icarus, -g2012): reset with a stopped clock, release through the
// two-flop synchroniser, then all 64 codes on da and, in reverse order, on db.
// The expected lanes come from code thresholds (k >= 16, 32, 48), not from the RTL's expressions.
// Prints "errors = N" and, for a clean run, "PASS".
`timescale 1ns/1ps
module logic_tb;
  logic clk = 0, rst_n = 1;
  logic [5:0] da = 0, db = 0;
  wire [6:0] a, b;
  int errors = 0;

  dac_logic dut (.clk(clk), .rst_n(rst_n), .da(da), .db(db), .a(a), .b(b));

  function automatic logic [6:0] lanes(input int k);
    lanes = {k[0], k[1], k[2], k[3], k >= 48, k >= 32, k >= 16};
  endfunction

  task automatic edge_(); #1 clk = 1; #1 clk = 0; endtask

  task automatic expect_(input logic [6:0] ea, eb, input string what);
    if (a !== ea || b !== eb) begin
      errors++;
      $display("FAIL %s: a=%b b=%b, expected a=%b b=%b", what, a, b, ea, eb);
    end
  endtask

  initial begin
    // Load something non-zero out of reset first, so the clear is seen to act.
    rst_n = 0; #0.5 rst_n = 1;
    da = 6'd63; db = 6'd63;
    repeat (3) edge_();
    expect_(lanes(63), lanes(63), "before reset");
    // Reset with the clock stopped: every lane clears with no edge.
    #0.3 rst_n = 0; #0.2;
    expect_(7'b0, 7'b0, "asynchronous clear, clock stopped");
    #5;
    expect_(7'b0, 7'b0, "held in reset");
    edge_();  // clock running in reset: still 0
    expect_(7'b0, 7'b0, "clocked in reset");
    // Release between edges: the lanes stay 0 through two edges, then load.
    #0.3 rst_n = 1;
    edge_();
    expect_(7'b0, 7'b0, "first edge after release");
    edge_();
    expect_(7'b0, 7'b0, "second edge after release");
    edge_();
    expect_(lanes(63), lanes(63), "third edge after release");
    for (int k = 0; k < 64; k++) begin
      da = k; db = 63 - k;
      edge_();
      expect_(lanes(k), lanes(63 - k), $sformatf("code %0d", k));
    end
    $display("errors = %0d", errors);
    if (errors == 0) $display("PASS");
    $finish;
  end
endmodule
