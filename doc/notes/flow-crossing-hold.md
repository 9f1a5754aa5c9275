# Hold at the ck2g to ck1g crossing and at the ck1g ports

The first SDC gave every port its delay against the ideal edge of its clock. After the first clock tree, the flow's hold repair found 1009 endpoints short, inserted 1691 buffers in 483 s and still left −235.7 ps at `data[8]` (flow/run.sh cts, both corners in one session). An OpenSTA read of that layout one corner at a time showed two causes.

ck1g comes out of the divider and then a tree of its own, so it reaches its registers 288 to 363 ps after the ck2g edge at the fast corner and 523 to 656 ps after it at the slow one, while the ck2g registers see their clock after 30 to 36 ps and 46 to 55 ps. The inputs `cmp` and `reg_*`, held for 50 ps after the ideal ck1g edge, therefore missed hold at every register they reach. The comparator and the register host run on ck1g as it leaves the port, so their delays, and those of every output launched on ck1g, are now given with `-reference_pin [get_ports ck1g]`.

The word (`word_data`, `word_err`) and the core reset (`rst_core_n`) pass from ck2g registers to ck1g ones. The timer checked their hold against the ck2g edge at which ck1g rises, −112 ps at the fast corner and −195 ps at the slow one, but these registers load only on the ck2g edges where ck1g falls. A hold multicycle of one ck2g period from them moves the check to the next edge where they do load, and setup stays at the half ck1g period between that edge and the ck1g edge that takes the word.

With both changes the tree of a bench run needed 59 hold buffers at 83 endpoints (7 s of repair), and the routed block holds by 11.30 ps at the slow corner and 17.20 ps at the fast one (flow bench on three cores, extracted layout).
