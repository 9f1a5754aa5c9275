# The 1 GHz logic stayed unknown after a reset held from time zero

The first rx_ctrl took its 1 GHz reset from a synchroniser clocked by ck1g, with rst_n as its asynchronous clear. The ck1g divider is itself held in reset, so ck1g does not run while rst_n is low. In the Icarus run of the logic's own testbench, a toy lane around rx_ctrl, rst_n started low without an edge, so no flop of the ck1g domain ever saw its reset: every output of rx_ctrl except ck1g and the word was still unknown 20 µs after release. The reset of the ck1g domain is now a flop on ck2g inside the final 1:2, cleared by rst_n and released on the ck2g edge where ck1g falls. Its first ck2g edge drives it low even when rst_n never changed, and the release gives the ck1g flops half a ck1g period of recovery time. With it, every output of rx_ctrl is known from the first ck2g edge of reset, and the toy lane trains and locks in 8.7 µs (the same testbench, Icarus, default case).
