# dac_logic synthesis to sky130_fd_sc_hd
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# The low-power (lpflow) and probe cells are kept out, as the stock sky130hd flow keeps them out.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# read the cells as black boxes, then the RTL
read_liberty -lib $lib
read_slang rtl/dac_logic.sv --top dac_logic
# synthesise and map
synth -top dac_logic -flatten
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
# The synchroniser's constant 1 comes from one tie cell; its power pins are connected later.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
# An output that equals another net (two lanes with one function) becomes a buffer, so that
# every port keeps a driver of its own in the netlist that write_cdl writes.
insbuf -buf sky130_fd_sc_hd__buf_2 A X o:*
# check and write
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec build/logic/dac_logic.v
