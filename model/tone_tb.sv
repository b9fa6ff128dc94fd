// drumroll-dac model testbench: a words file played as the transistor benches play it
`timescale 1ps/1fs

module tone_tb;
  real   period, t_reset, t_data, t_stop, t_sample, t_rz_rise, t_rz_fall;
  string words_file, out_file;
  int    codes[$];
  int    fd;

  logic       clk;
  logic       rst_n;
  logic       rz;
  logic [5:0] da, db;
  wire  [6:0] a, b;
  wire        clk_div;
  real        vout;

  dac_logic logic_block (.clk(clk_div), .rst_n(rst_n), .da(da), .db(db), .a(a), .b(b));
  dac_model model (.clk(clk), .rst_n(rst_n), .rz(rz), .a(a), .b(b), .clk_div(clk_div), .vout(vout));

  // Read the timing (seconds) and the words
  task automatic setup();
    string line;
    int word, in;
    if (!$value$plusargs("words=%s", words_file)) $fatal(1, "tone_tb: no +words=FILE");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tone_tb: no +out=FILE");
    if (!$value$plusargs("period=%f", period)) $fatal(1, "tone_tb: no +period=SECONDS");
    if (!$value$plusargs("t_reset=%f", t_reset)) $fatal(1, "tone_tb: no +t_reset=SECONDS");
    if (!$value$plusargs("t_data=%f", t_data)) $fatal(1, "tone_tb: no +t_data=SECONDS");
    if (!$value$plusargs("t_stop=%f", t_stop)) $fatal(1, "tone_tb: no +t_stop=SECONDS");
    if (!$value$plusargs("t_sample=%f", t_sample)) t_sample = 1e-12;
    if (!$value$plusargs("rz_rise=%f", t_rz_rise)) t_rz_rise = -1.0;
    if (!$value$plusargs("rz_fall=%f", t_rz_fall)) t_rz_fall = -1.0;
    if (t_rz_fall >= 0.0 && !(t_rz_rise >= 0.0 && t_rz_fall > t_rz_rise))
      $fatal(1, "tone_tb: rz_fall %g needs an earlier rz_rise", t_rz_fall);
    in = $fopen(words_file, "r");
    if (in == 0) $fatal(1, "tone_tb: cannot open %s", words_file);
    while ($fgets(line, in)) begin
      if (line.len() == 0 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%d", word) != 1 || word < 0 || word > 63)
        $fatal(1, "tone_tb: %s: not a code: %s", words_file, line);
      codes.push_back(word);
    end
    $fclose(in);
    if (codes.size() < 2) $fatal(1, "tone_tb: %s holds no words", words_file);
  endtask

  // Pin clock: rising edges at (n + 0.5) periods
  initial begin
    setup();
    clk = 1'b0;
    #(period * 0.5e12);
    forever begin
      clk = 1'b1;
      #(period * 0.5e12);
      clk = 1'b0;
      #(period * 0.5e12);
    end
  end

  // Raise the rz pin at rz_rise and lower it at rz_fall, where given (seconds)
  initial begin
    rz = 1'b0;
    #0.001;
    if (t_rz_rise >= 0.0) begin
      if (t_rz_rise * 1e12 > $realtime) #(t_rz_rise * 1e12 - $realtime);
      rz = 1'b1;
      if (t_rz_fall >= 0.0) begin
        #(t_rz_fall * 1e12 - $realtime);
        rz = 1'b0;
      end
    end
  end

  // Reset, then one word pair every two periods
  initial begin
    rst_n = 1'b0;
    da = '0;
    db = '0;
    #0.001;
    #(t_reset * 1e12 - 0.001);
    rst_n = 1'b1;
    #(t_data * 1e12 - $realtime);
    for (int i = 0; i + 1 < codes.size(); i += 2) begin
      da = codes[i];
      db = codes[i + 1];
      #(2.0 * period * 1e12);
    end
  end

  // Write the output, time and v(outp) - v(outn), as ngspice's wrdata does.
  // Each point is read 0.25 ps after its time, so that the model's step ending there has run.
  initial begin
    real t;
    longint n;
    #0.001;
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "tone_tb: cannot write %s", out_file);
    n = 0;
    t = 0.0;
    #(0.25 - 0.001);
    while (t <= t_stop * (1 + 1e-9)) begin
      $fdisplay(fd, "%.12e %.12e", t, vout);
      n++;
      t = n * t_sample;
      #(t * 1e12 + 0.25 - $realtime);
    end
    $fclose(fd);
    $finish;
  end

endmodule
