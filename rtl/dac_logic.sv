// dac_logic: drumroll-dac input logic, clocked by clk_div (500 MHz).
//
// Each clk rise registers two decoded words: da (played first) into lane set a, db into b.
// Lanes per word d[5:0] (offset binary): 0 = t0 = d5|d4, 1 = t1 = d5, 2 = t2 = d5&d4 (the three
// 16-unit thermometer cells), 3..6 = b3..b0 = d3..d0 (binary cells of 8, 4, 2, 1 units).
// A lane bit of 1 steers that cell's current to the p side.
//
// Reset: rst_n low clears every flip-flop at once, with no clock (the divider that makes clk is
// held in reset too). Its release passes a two-flop synchroniser on clk, so the lane registers
// leave reset on the second clk rise after rst_n rises and load the first word on the third.
// In reset every lane is 0 (code 0: all current to n).
//
// Timing: da/db are valid 1.0 ns after clk rises at the pins and may change from 0 ns after it;
// one decode gate level (at most) stands between the pins and the flip-flops.
module dac_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] da,
    input  logic [5:0] db,
    output logic [6:0] a,
    output logic [6:0] b
);

  // Binary-to-lane decode of one word: 2 MSBs to three thermometer lanes, 4 LSBs passed.
  function automatic logic [6:0] decode(input logic [5:0] d);
    decode[0] = d[5] | d[4];  // t0: codes 16..63
    decode[1] = d[5];         // t1: codes 32..63
    decode[2] = d[5] & d[4];  // t2: codes 48..63
    decode[3] = d[3];         // b3
    decode[4] = d[2];         // b2
    decode[5] = d[1];         // b1
    decode[6] = d[0];         // b0
  endfunction

  // Reset synchroniser: asynchronous assert, release on the second clk rise.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  wire rst_lane_n = rst_sync[1];

  // Lane registers, cleared asynchronously through the synchronised reset.
  always_ff @(posedge clk or negedge rst_lane_n)
    if (!rst_lane_n) begin
      a <= '0;
      b <= '0;
    end else begin
      a <= decode(da);
      b <= decode(db);
    end

endmodule
