# dac_logic CDL in the kit's port order
set sc $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
# read the kit and the netlist
read_lef $sc/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $sc/lef/sky130_fd_sc_hd.lef
read_liberty $sc/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog build/logic/dac_logic.v
link_design dac_logic
# connect the supply pins: VPWR and VPB to dvdd, VGND and VNB to vss
add_global_connection -net dvdd -pin_pattern {^VPWR$} -power
add_global_connection -net dvdd -pin_pattern {^VPB$} -power
add_global_connection -net vss -pin_pattern {^VGND$} -ground
add_global_connection -net vss -pin_pattern {^VNB$} -ground
global_connect
# write the CDL
write_cdl -masters $sc/cdl/sky130_fd_sc_hd.cdl build/logic/dac_logic.cdl
