# dac_logic constraints again
# The SDC that the flow writes between its steps loses the 5 % derate, so each step that repairs
# timing reads the project's own SDC first.
source $::env(LOGIC_SDC)
