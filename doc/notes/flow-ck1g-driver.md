# Where ck1g is made, and why the tree builder first skipped it

The closing notes say that a generated clock on a divider flop's own output crashes OpenROAD's tree builder, so ck1g is created on a named inverter after the divider, `u_word_deser.u_ck1g_driver`, which `rtl/word_deser.sv` places only under `SYNTHESIS`. The inverter takes the flop's inverted output, so the flop's QN pin drives it directly and simulation keeps the plain assignment.

Two more traps followed in the stock flow. Its CTS step first runs `repair_clock_inverters`, which clones every inverter of a clock net next to its register loads. It cloned the driver, left the generated clock on one copy, and `clock_tree_synthesis` then stopped with a segmentation fault in `sta::Sta::checkFanoutPreamble` (flow/run.sh cts, OpenROAD 26Q2). With the driver marked `set_dont_touch` before that step, the tree was built. The port buffer that placement puts on every output then made the builder skip ck1g altogether (CTS-0105, "already has clock buffer"), and ck1g's 880 registers were left on the bare inverter with about 1 ns of source latency at the slow corner. The flow's `PRE_GLOBAL_PLACE_TCL` now marks the ck1g net and its driver untouched, so the port hangs on the root net without a buffer, and `PRE_CTS_TCL` releases the net again. The tree builder then reports both clock nets (52 sinks on ck2g and 880 on ck1g in a bench run).
