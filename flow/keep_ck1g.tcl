# keep the port buffer off ck1g, because the tree builder skips a clock net that already has a buffer
set_dont_touch [get_nets ck1g]
set_dont_touch [get_cells u_word_deser.u_ck1g_driver]

source [file join [file dirname [info script]] one_thread.tcl]
