# dac_logic before clock tree synthesis
# Leave clk without a tree. dac_retime's clk_div stage drives the 16 flip-flops directly, as the
# transistor benches simulate it, and a tree would add about 0.5 ns at the slow corner.
set_cts_config -skip_nets clk
