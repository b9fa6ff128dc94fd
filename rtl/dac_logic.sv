// dac_logic: input decode and lane registers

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
