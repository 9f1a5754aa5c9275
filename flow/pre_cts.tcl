# the tree builder needs the net back; the driver stays untouched, since
# repair_clock_inverters would clone it and leave ck1g's generated clock on one copy
unset_dont_touch [get_nets ck1g]

source [file join [file dirname [info script]] one_thread.tcl]
