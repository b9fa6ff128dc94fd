# dac_logic after clock tree synthesis
# Read the SDC again and repair here, because the SDC that the flow writes between its steps loses
# the 5 % derate.
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
