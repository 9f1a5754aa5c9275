# Flow CPU and wall time

The flow places `rx_ctrl` at 35% core utilisation with a placement density of 0.45 and one free site on each side of every cell in detailed placement. Global routing derates M2 by 60% and M3 by 50% (the kit's 25% elsewhere), so that longer connections move up to M4 and M5. Placement, the clock tree and global routing run on one thread, and only detailed routing uses the threads that `flow/run.sh` allows (at most four). The SDC, the 5% derate, the clocks, the corners, the repair margins and the rows are unchanged. The layout plot in the datasheet was redrawn from run D's layout (`PYTHONPATH=python $PYTHON_EXE -m laokeen.flow --work FOLDER plot`), and run N has the same floorplan.

| Figure | CI of c0e19e5, four threads | Run D, two threads | Run N, two threads |
|---|---|---|---|
| Setup slack, slow corner (ns) | 0.0167 | 0.0202 | 0.0202 |
| Hold slack, slow corner (ns) | 0.0175 | 0.0146 | 0.0146 |
| Setup slack, fast corner (ns) | 0.1216 | 0.1216 | 0.1216 |
| Hold slack, fast corner (ns) | 0.0165 | 0.0173 | 0.0173 |
| Routing violations | 0 | 0 | 0 |
| Die | 53.3 µm square | 59.9 µm square | 59.9 µm square |
| Cell area, utilisation | 1183 µm², 49% | 1190 µm², 38% | 1190 µm², 38% |
| CPU of the flow bench (min) | 81.2 | 65.5 | 62.8 |
| Wall time (min) | 28 | 39.0 | 39.0 |

Run N is the flow bench on the committed configuration (`NUM_CORES=2 PYTHONPATH=python build/venv/bin/python -m laokeen.flow --work FOLDER`). The flow still takes about 1.8 times the 35 CPU minutes that Architecture, Budgets gives it, and detailed routing alone takes 48 of them. In CI the layout is now built beside the unit tests from the start (Layout in CI, below), so its wall time no longer adds to the end of the run.

## Where the time goes

The clean-clone CI of commit c0e19e5 ran the flow on four threads beside seven other benches. Its steps took 79.7 CPU minutes and 28 minutes of wall time (the logs' `Elapsed time ... CPU time` lines).

| Step | CPU (min) | Wall (min) |
|---|---|---|
| synthesis | 0.9 | 0.9 |
| floorplan | 1.3 | 1.3 |
| placement | 5.7 | 3.5 |
| clock tree | 2.4 | 1.4 |
| global route, its pin access and repair | 9.6 | 3.3 |
| detailed route | 57.9 | 15.9 |
| fill and report | 2.1 | 1.4 |

Inside detailed routing (the DRT-0267 lines) pin access took 5.2 CPU minutes, after global routing had already spent 5.0 on the same search. The iterations followed.

| Iteration | Violations at its end | CPU (min) | Wall (min) |
|---|---|---|---|
| 0 | 2062 | 16.7 | 4.4 |
| 1 | 161 | 20.2 | 5.4 |
| 2 | 69 | 8.5 | 2.4 |
| 3, guide tiles | 1 | 1.6 | 0.7 |
| 5, stubborn tiles | 0 | 4.9 | 1.3 |

Iteration 1 took as much CPU as iteration 0. The router works again on every window that holds a violation, and 2000 violations leave few windows clean. The violations are not caused by congestion. Global routing used 29% of the derated M2 capacity and 25% of M3, with no overflow, and 1465 of the 2062 violations lie on M2, chiefly end-of-line keep-out and recheck markers.

## Attempts

Every run was made on this eight-core machine while other simulations kept a load average of 7 to 9, which is close to the load of CI, so the CPU figures compare with those of CI rather than those of an idle machine. They vary by about 15% with the load (the same iteration 0 took 15.5 CPU minutes in run C and 17.7 in run D). Every run used two threads.

| Run | Change | Pin access, global and detailed route (CPU min) | Iteration 0: violations, CPU, wall (min) | Outcome |
|---|---|---|---|---|
| CI | release settings, four threads | 5.0, 5.2 | 2062, 16.7, 4.4 | reference |
| A | utilisation 35%, density 0.45, one site of padding | 0.6, 0.8 | 2130, 18.3, 9.4 | stopped in iteration 1 |
| B | A with signal routing limited to M2 to M5 | 0.8, 0.8 | 1998, 19.7, 11.5 | stopped in iteration 1 |
| C | A with M2 derated by 60% and M3 by 50% | 0.7, 0.8 | 1745, 15.5, 7.9 | stopped in iteration 1 |
| D | C in the configuration, whole bench | 0.8, 0.8 | 1745, 17.7, 9.0 | figures above |

Run A was the flow bench (`NUM_CORES=2 PYTHONPATH=python build/venv/bin/python -m laokeen.flow --work FOLDER`) in a copy of the project with the new floorplan. Runs B and C reran global and detailed routing from run A's clock tree (`flow/run.sh do-5_1_grt do-5_2_route` in copies of its work folder), with the routing layers or the derating set in a `PRE_GLOBAL_ROUTE_TCL` script, because the floorplan step stores both in the database and a `MAX_ROUTING_LAYER` given to a later step has no effect. An earlier form of run B that passed `-top_routing_layer M5` to the router through `DETAILED_ROUTE_ARGS` was refused (DRT-0510: the router takes its layers from `set_routing_layers`). Run D was the flow bench in a copy of the committed configuration, with `NUM_CORES` left to `flow/run.sh`, which then allowed two threads.

The padding removed the pin-access cost. With abutted cells the router searched access patterns for 6110 groups of touching cells, whose patterns must agree with one another. With a free site between neighbours the 9300 groups are single cells. This saved about 8.5 CPU minutes in global and detailed routing together.

Lower utilisation and density did not reduce the violations of iteration 0 (2130 against 2062) and made the core 28% larger, so the router's iterations cost about the same. The lower utilisation was kept to make room for the padding, which was not run at 45%. Limiting the layers to M5 made no difference, since hardly any signal used M6 or M7.

Derating M2 and M3 moved wire to M4 (from 3.5% to 8.9% of its capacity) and M5 (from 1.3% to 4.3%), and cut the violations of iteration 0 by 18%. In run D iteration 1 ended with 115 violations, against 161 in CI, and iteration 2 took 4.3 CPU minutes against 8.5.

| Iteration of run D | Violations at its end | CPU (min) | Wall (min) |
|---|---|---|---|
| 0 | 1745 | 17.7 | 9.0 |
| 1 | 115 | 19.3 | 9.9 |
| 2 | 43 | 4.3 | 2.4 |
| 3, guide tiles | 1 | 0.6 | 0.4 |
| 5, stubborn tiles | 0 | 2.5 | 1.3 |

Run D's steps took 63.8 CPU minutes: synthesis 1.1, floorplan 1.4, placement 3.8, clock tree 2.2, global route 6.5, detailed route 46.3 and finishing 2.5. The bench's own timing sessions bring it to 65.5.

## Threads

The flow starts first in CI and is its longest run, so its wall time sets a lower bound on the wall time of CI. Two threads took 39 minutes of wall time in run D. On four threads the release settings took 28 minutes and 81.2 CPU minutes in CI, against 43.1 minutes and 77.5 CPU minutes on two threads (CI CPU budget, Flow on more than one thread), so the extra threads cost little CPU. `flow/run.sh` therefore keeps its limit of four threads. The new configuration was not run on four threads, because this work was limited to two cores. Scaling run D's detailed routing by the speed that CI's router reached on four threads (3.65 CPU minutes per minute) gives about 13 minutes for it, and with the other steps' 14.8 minutes of run D about 27 minutes for the whole flow.

Whether the thread count alone changes the slacks was not checked. The release settings gave 17.2 and 11.3 ps of setup and hold slack at the slow corner on two threads and 16.7 and 17.5 ps on four in CI, but the logic's law table changed between those two runs. CI's figures for the new configuration can therefore differ from run D's by a few picoseconds.

## Layout fault

`tests/faults/flow_adder_map.patch` now carries the new utilisation in its context, so that it applies without fuzz. It was applied to a copy of the project with `patch -p1 --batch --forward`, as signoff plants it, and the flow bench was run there (run E, two threads).

| Figure under the fault | Run E |
|---|---|
| Setup slack, slow corner (ns) | −1.0915 |
| Hold slack, slow corner (ns) | 0.0140 |
| Setup slack, fast corner (ns) | −0.1112 |
| Hold slack, fast corner (ns) | 0.0179 |
| Routing violations | 0 |
| CPU of the flow bench (min) | 77.9 |
| Wall time (min) | 43.0 |

The slip fails setup_slack_slow by more than a nanosecond, so the fault is still caught. signoff's own fault check was not run.

## Second round

The runs of this round were made on this eight-core machine while other simulations kept a load average of 5 to 8. Run F took the committed configuration to the clock tree (`flow/run.sh cts` with `NUM_CORES=2` and `WORK_HOME` set). Every trial then reran global routing, detailed routing or both in a copy of run F's work folder (`flow/run.sh do-5_1_grt do-5_2_route`), on one thread so that two trials could share the two cores of this work. Most trials stopped after the router's first iteration, which they ran through the router's single-step mode (`DETAILED_ROUTE_ARGS="-or_seed 7 -verbose 1 -single_step_dr"`, with `drt::step_dr 7 0 3 8 0 8 0.95 1 1` and `drt::step_end` in a `POST_DETAIL_ROUTE_TCL` script and `SKIP_ANTENNA_REPAIR_POST_DRT=1`). That step has the arguments of the default first iteration, and it gave run D's 1745 violations to the marker, so the trials compare with the default flow.

| Run | Change | Outcome |
|---|---|---|
| F | committed configuration to the clock tree, two threads | 9.3 CPU minutes, 8.6 minutes of wall time |
| G | global route from F, two threads | 458 CPU s, 328 s of wall time, timing repair 171 s |
| H | global route from F, one thread, then iteration 0 | 280 CPU s, 289 s, timing repair 124 s, the same repair as G; iteration 0: 1745 violations, 16.2 CPU minutes |
| I | vias in pins limited to M1 (`-via_in_pin_bottom_layer M1 -via_in_pin_top_layer M1`), from G | pin access 30 CPU s against 56; iteration 0: 1789 violations, 18.4 CPU minutes |
| J | iteration 1 in the rip-up mode of the default iteration 3 (violating nets only, `7 0 8 8 32 16 0.95 0 0`) instead of all nets, from G | iteration 0 as H (17.1 CPU minutes); iteration 1 had finished 20% of its windows after 4.5 minutes, no faster than the default, and was stopped |
| K | iteration 0 not held to the global route guides (last argument 0), from G | 4519 violations, 3595 of them recheck markers, 17.2 CPU minutes |
| L | CUGR global router (`GLOBAL_ROUTE_ARGS` with `-use_cugr`) | routed in 2 s, then `repair_design` stopped (RSZ-0074: the route tree of `net2001` reached 30 of its 31 pins) |
| M | clock nets allowed on M2 to M7 instead of M4 to M7 (`set_routing_layers -clock M2-M7` in `PRE_GLOBAL_ROUTE_TCL`) | timing repair 75 s; iteration 0: 1736 violations, 16.3 CPU minutes |
| N | committed configuration, flow bench, two threads | figures above |

No router option tried here changed iteration 0 by more than 3%, and none of them was kept. Limiting vias in pins to M1 halved the pin access but added violations and router CPU. The rip-up mode matters less than the number of windows that hold a violation. Run J's iteration 1 still had to open nearly every window, and it allows eight maze passes a window instead of three, which probably takes back what the smaller rip-up saves. Leaving the guides made the router take wire through regions that the global route had not planned, and most of the result was marked for rechecking. The CUGR router is not usable with the flow's repair after global routing as installed.

A full schedule in single-step mode is possible (each `drt::step_dr` call runs one iteration, the iteration count advances, and `drt::step_end` writes the DRC report and the router's metrics), but the only schedule tried, run J, did not save time.

Run N's steps took 61.1 CPU minutes: synthesis 1.0, floorplan 1.3, placement 2.5, clock tree 1.4, global route 4.2, detailed route 48.2 and finishing 2.5. The bench's own timing sessions bring it to 62.8. Against run D the steps before detailed routing saved 4.6 CPU minutes, and detailed routing itself took 1.9 more, within the spread of this machine's load.

| Iteration of run N | Violations at its end | CPU (min) | Wall (min) |
|---|---|---|---|
| 0 | 1745 | 19.3 | 10.3 |
| 1 | 115 | 20.4 | 10.4 |
| 2 | 43 | 4.1 | 2.2 |
| 3 and 4, guide tiles | 1 | 0.5 | 0.3 |
| 5, stubborn tiles | 0 | 2.3 | 1.2 |

## Violations of the first iteration

Run H's DRC report after iteration 0 was read against the nets of its global route (an OpenROAD script that lists the masters on every net).

| Type | M1 | M2 | M3 | M4 | M5 | Cuts |
|---|---|---|---|---|---|---|
| end-of-line keep-out | 0 | 561 | 39 | 14 | 0 | 0 |
| recheck | 0 | 428 | 247 | 52 | 6 | 0 |
| short | 0 | 84 | 11 | 12 | 1 | 5 |
| metal spacing | 82 | 36 | 68 | 4 | 1 | 0 |
| end-of-line spacing | 0 | 66 | 7 | 0 | 0 | 0 |
| cut spacing table | 0 | 0 | 0 | 0 | 0 | 21 |

The keep-outs are spread over the ordinary logic cells roughly in proportion to their numbers (AO21x1, AND3x1, OR3x1, OA21x2, NAND2x1 and BUFx2 lead), and no cell type stands out. The kit's M2 carries an end-of-line keep-out of 25 nm with corner extensions, an end-to-end spacing of 31 nm and rectangles only, and every connection to an M1 pin leaves a short M2 landing whose two ends carry these rules. This would explain why a block of 9300 instances starts with about one violation for every five instances whatever its density, as the 2062 to 2130 of the first round at 49% and 38% utilisation did. The recheck markers are concentrated instead. 490 of the 733 lie on 65 nets with ten or more pins, mostly buffered high-fanout nets and clock nets, and 152 on the 63 clock nets (48 on `clknet_0_ck1g` alone). Moving the clock nets down to M2 (run M) removed 9 violations, so the clock nets' layers are not the cause either.

## Netlist

Generic synthesis with the hierarchy kept shows where the cells are (`yosys -p "read_liberty -lib LIB; read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions RTL --top rx_ctrl; hierarchy -top rx_ctrl; synth -top rx_ctrl; stat"`, LIB being the kit's low-threshold INVBUF library at the slow corner).

| Module | Cells | Flip-flops |
|---|---|---|
| pk_decode | 2392 | 219 |
| cdr | 1931 | 184 |
| train_seq | 1817 | 251 |
| rx_regs | 603 | 90 |
| tap_search | 271 | 37 |
| prbs7_check | 209 | 29 |
| pk_reader | 183 | 40 |
| word_deser | 56 | 52 |
| rx_ctrl (top) | 32 | 32 |
| total | 7494 | 934 |

The flow's own synthesis maps this to 8318 kit cells, of which 932 are DFFASRHQNx1 and 570 are BUFx2. Placement then adds a tie cell for the set pin of every flip-flop. The routing violations follow the cells in general, so only a much smaller netlist would shorten the router's first iteration, and no change to the RTL or to synthesis was tried in this round. An area script in ABC was not tried either, because the slow corner's setup slack of about 20 ps leaves no room for slower logic.

## Threads outside detailed routing

Global routing on two threads (run G) took 458 CPU s, 81 s of it system time, and 328 s of wall time. On one thread (run H) it took 280 CPU s and 289 s, with the same repairs to the last buffer. Placement and the clock tree showed the same pattern in run F (global placement 110 CPU s at 109% of one core, the clock tree 158 CPU s at 136%). The second thread therefore costs CPU without saving time in these steps, while the detailed router gains about 1.7 times its speed for about 12% more CPU (CI CPU budget, Flow on more than one thread). `flow/one_thread.tcl` sets one thread, and the hooks before global placement, the clock tree and global routing source it, so that the detailed router is the only step that runs on the flow's threads.

| Step | Run F or G, two threads: CPU (s) | Wall (s) | Run N, one thread: CPU (s) | Wall (s) |
|---|---|---|---|---|
| global placement | 110 | 101 | 54 | 54 |
| clock tree | 158 | 116 | 83 | 83 |
| global route | 458 | 328 | 254 | 258 |

Resizing and detailed placement, which kept two threads, also took about 25% less CPU in run N than in run F, so part of these differences comes from the machine's load. The repairs of global routing were the same in runs G, H and N, and run N's slacks equal run D's to the last digit.

## Layout in CI

`make layout` builds the layout into `build/flow` (`python -m laokeen.flow --work build/flow layout`) and then writes `build/flow/layout.stamp`. The stamp holds a SHA-256 hash of every RTL file (`rtl/*.sv`), every file in `flow/` (the SDC and the flow's scripts included), the installed flow's `Makefile` and the platform's `config.mk`, and the versions that `openroad -version` and `yosys -V` print. The stamp is removed before a build starts and written only after the finished layout holds every file that the flow bench reads (the floorplan and final databases, the final SPEF, the final and routing metrics and the routing DRC report). `flow/run.sh` also removes it before any flow step other than a timing session, so a layout changed by hand never keeps a stamp. The number of threads is not part of the stamp.

`make check` starts `make layout` in the background beside the unit tests, before `signoff run`, and waits for both at the end. A failed layout fails the check, and its log (`build/check_layout.log`) is printed with the tests' log. The flow bench (`python -m laokeen.flow`, which signoff runs) takes an exclusive lock on `build/flow/layout.lock` (`fcntl.flock`), so it waits while the background build runs. It reuses the layout only if the stamp equals the hash of the present inputs and every file it reads is there. Otherwise it builds the layout itself in the same folder, as before, and writes the stamp. In both cases it runs its own timing sessions at both corners on the floorplan and the final layout and prints the same figures. Its standard error says where the layout came from (`layout built here in FOLDER` or `layout reused from FOLDER`, each with the first twelve digits of the stamp).

The layout fault (`tests/faults/flow_adder_map.patch`) is planted in a copy of the project and its build, so the copy holds the clean layout and its stamp. The patch changes `flow/config.mk`, so the copy's hash differs from its stamp and the flow bench builds the layout again in the copy. `tests/test_flow.py` shows this with the patch applied to a temporary copy, and it also checks that a changed input changes the stamp, that a missing report causes a rebuild, that a build failing in its floorplan or in its later steps leaves no stamp, and that the lock holds off a second process. The release was not run.

With the layout started right after the build, the flow no longer starts 17 minutes into signoff's run. Run a second time on run N's folder, the flow bench reused the layout and printed the same figures in 1.0 CPU minute and 42 s of wall time. A whole CI run was not made, so the effect on CI's wall time is an estimate: on four threads run N's configuration should take about 27 minutes of wall time (run N's detailed routing scaled by the 3.65 CPU minutes per minute that CI's router reached, plus run N's other steps), and it ends that long after the build instead of at about 41 minutes.

## Open

The flow remains at about 63 CPU minutes against its budget of 35. Detailed routing takes 48 of them, and its first two iterations alone about 40. No setting of density, padding, layers, pin access, rip-up mode, guides or global router tried in either round changed the first iteration's 1750 violations by more than 3%, and the analysis above points to the kit's M2 end-of-line rules at every pin landing rather than to congestion or to one kind of net. The budget can therefore not be met by the router's settings alone. What remains is a smaller netlist, which needs RTL work with its own verification, and schedules of the router's iterations beyond run J's, which the single-step mode allows.

Three smaller reductions were not tried. Timing repair in global routing spent its last passes on the total negative slack of other endpoints while the worst slack stayed within 1 ps of its margin, and a lower `TNS_END_PERCENT` would shorten it, but it needs a whole run to show that the slow corner keeps its setup slack of about 20 ps. The steps that still run on the flow's threads (floorplan, resizing, detailed placement, fill and the final report) and the bench's own timing sessions were not measured on one thread. The wall time on four threads and the whole CI run are estimated, not measured.
