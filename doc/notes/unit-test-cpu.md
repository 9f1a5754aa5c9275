# Unit test CPU

## Where the time goes

The unit tests (`build/venv/bin/python -m pytest -q -x tests -p no:cacheprovider`) ran 1200 tests in 11.2 minutes of wall time and 677 CPU seconds (666 user, 11 system) on one core, with other simulations sharing the machine. That run added `--durations=60` and left out `test_tx.py::test_subcircuit_into_matched_load`, which runs one small ngspice deck in well under a second. Most of the time goes to a few tests.

| Tests | Time in that run (s) |
|---|---|
| `tests/rtl/test_rtl_rx_ctrl.py`, 19 tests, 18 runs of `tb_rx_ctrl` in Icarus | about 426 |
| `tests/test_flow.py::test_period_slip_is_refused_after_floorplan` | 140 |
| `tests/rtl/test_rtl_cdr.py`, two runs of `tb_cdr` at ±200 ppm | 31 |
| `tests/test_model.py`, the Verilator build of the model probe (once a module) | 26 |
| `tests/test_channel.py::test_command_writes_and_checks_every_channel` | 10 |

The other 1100 or so tests take about 40 s together.

## The rx_ctrl testbench

Each run of `tb_rx_ctrl` trains and locks the logic on a toy lane for up to 20000 cycles of ck1g, and its slicer model dominates the run. It takes eight samples at every edge of ck2g, and every sample summed seven symbols, each through `level()`, three calls of `symbol()` and one of `pulse()`. The levels of a pattern repeat every 32 symbols (pilots) or 127 (PRBS7) from the first symbol on, so the bench now tabulates one period of them whenever the transmitter's taps or pattern change, and writes `pulse()` out in the sum with the same arithmetic. Symbols before the first one still go through `level()`.

Every one of the 18 plusarg sets that the tests use was run with the bench before and after the change (Icarus 13, through the tests' own `Icarus` class), and each printed exactly the same lines apart from the `$finish` line. Their CPU time fell from 487 to 201 s in those runs.

## Compiled once a session

`tests/rtl/conftest.py` used to compile the RTL with each testbench for every run. A session-scoped fixture now compiles each testbench once and every run starts `vvp` on that binary in its own folder, so a test still sees only its own files. A compile takes about 0.1 s, and over the 67 RTL tests outside rx_ctrl and cdr the change saved 2 to 3 CPU seconds and about 5 s of wall time (two runs each way, same command with `--ignore` for those two files).

## Tried and dropped

| Change | Result |
|---|---|
| `pulse()` written out in `tb_cdr` | same output, 12.7 CPU s against 13.5 on the −200 ppm run, so not kept |
| Verilator probe built with `-O0` | build 19.4 s against 25.5 s, but the probe runs slower and `tests/test_model.py` took 26.9 CPU s against 23.3 s |

The flow's floorplan test copies `rtl`, `flow` and `python` and runs the flow up to the floorplan, where the patched period is refused. It was not changed, and it is now the largest single test.

## After

The whole suite was then run once more with the same command and `--durations=30`, this time with the ngspice test included (1212 tests with the new offset bench tests). It passed in 7.9 minutes of wall time and 509 CPU seconds (498 user, 11 system), against 677 s before, while the machine was at least as busy as in the first run.

| Tests | Before (s) | After (s) |
|---|---|---|
| `tests/rtl/test_rtl_rx_ctrl.py` | about 426 | about 200 |
| `tests/test_flow.py::test_period_slip_is_refused_after_floorplan` | 140 | 131 |
| `tests/rtl/test_rtl_cdr.py` | 31 | 34 |
| whole suite, wall | 669 | 472 |
| whole suite, CPU | 677 | 509 |

The first three rows are pytest's durations, so they are wall time on one core.

## At 1267 tests

The suite had grown to 1267 tests, and the clean-clone CI of ca9683d took 601 s over it. The same command with `--durations=60` took 570 s of wall time and 502 CPU s (489 user, 13 system) at the start of this work, while other simulations kept the machine busy.

| Tests | Time in that run (s) |
|---|---|
| `tests/rtl/test_rtl_rx_ctrl.py`, 18 runs of `tb_rx_ctrl` | 248 |
| `tests/test_flow.py::test_period_slip_is_refused_after_floorplan` | 179 |
| `tests/rtl/test_rtl_cdr.py`, two runs of `tb_cdr` | 51 |
| `tests/test_model.py`, the Verilator build of the model probe | 34 |
| `tests/test_channel.py::test_command_writes_and_checks_every_channel` | 12 |

### The rx_ctrl testbench

A profile of `vvp` on the normal run (`perf record`) put most of the time in function calls and in loading variables, each load costing a dynamic cast inside the simulator. Besides the slicer model, `pilot_peak()` summed 256 phases of seven symbols through `level()`, three calls of `symbol()` and `pulse()` each, twice at every pattern change. Three changes were made, all of which keep every sum bit for bit.

| Change | Why the sums stay the same |
|---|---|
| `pilot_peak()` takes its sums from `received()`, the slicer model's own sum, which reads the level table | the table holds `level()` of every symbol after the first, and pilot peaks are taken from 64 UI on |
| a symbol whose level is zero is skipped | its term is a signed zero, and adding one leaves the sum as it is |
| for tau ≥ 0 the sum starts at symbol first − 3 | symbol first − 4 then lies at 4 UI or more, past the pulse table, where it was skipped already |

Each of the 18 plusarg sets that the tests use was run with the old and the new bench (Icarus 13, compiled as the tests compile them), and each printed exactly the same lines apart from the `$finish` line. Their CPU time fell from 186.8 to 135.6 s with the first two changes (runs taken in turn, old and new), and the third took another 5 to 8% off the normal run.

### The flow's floorplan test

The test copies `rtl`, `flow` and `python`, patches ck2g's period to 5 ns and runs the flow bench, which must refuse the period after floorplan. Synthesis of the whole of rx_ctrl took about 60 CPU s of its 137, and the floorplan steps most of the rest. The slip is read from the clocks that the floorplan reports, so the copy now holds a shell of rx_ctrl instead of its logic (`tests/fixtures/flow/rx_ctrl_shell.sv`). The shell keeps every port and the real word deserialiser, which carries ck1g's named driver and the word registers that the constraints name, and drives every output from registers clocked by ck1g. The bench refused it with the same message, in 55.5 CPU s (the test's steps by hand).

### Tried and dropped

| Change | Result |
|---|---|
| `signal()` as a static function | no change, 25.6 against 23.7 CPU s on the normal run |
| Verilator probe with its runtime at `-O0` (`OPT_SLOW`, `OPT_GLOBAL`) | build 23.4 against 24.0 CPU s, because parsing the C++ headers sets it |

`tb_cdr` sums ten symbols through `$exp` for each of 16 samples a cycle, and no sample stays the same if the pulse is tabulated or cut short, so it was left as it is.

### One BLAS thread

OpenBLAS starts a thread for every core, and on a busy machine its threads spun for far more CPU than they saved. The channel fit of `ch_long` took 13.3 CPU s and 5.0 s of wall time with the default threads and 2.0 and 0.8 s on one thread, and the channel command's test took 42.7 s in one run of the whole suite against 11.8 s in another. `tests/conftest.py` now sets `OPENBLAS_NUM_THREADS`, `OMP_NUM_THREADS` and `MKL_NUM_THREADS` to 1 where they are not set already.

### After

The whole suite was run once more with the same command and `--durations=30`, with four new lane tests (1271 tests). It passed in 348 s of wall time and 344 CPU s (333 user, 11 system), against 570 s and 502 CPU s before, while the machine was less busy than in the first run. That is still over the 5 CPU minutes that CI's budget leaves the unit tests.

| Tests | Before (s) | After (s) |
|---|---|---|
| `tests/rtl/test_rtl_rx_ctrl.py` | 248 | 167 |
| `tests/test_flow.py::test_period_slip_is_refused_after_floorplan` | 179 | 73 |
| `tests/rtl/test_rtl_cdr.py` | 51 | 33 |
| `tests/test_model.py`, probe build | 34 | 27 |
| `tests/test_channel.py::test_command_writes_and_checks_every_channel` | 12 | 12 |
| whole suite, wall | 570 | 348 |
| whole suite, CPU | 502 | 344 |

The rows of single tests are pytest's durations, so they are wall time on one core, and the cdr and model rows moved with the machine's load alone.
