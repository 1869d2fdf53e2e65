# tb: the logic's benches

- `ctrl_tests.py`: the cocotb bench of `yelring_ctrl` (rtl/) under Icarus; each test names the
  design-review finding or second-review case it covers.
- `loop_standin.py`: the small time-domain stand-in of the analog loop that drives the logic's
  inputs from its outputs (ring, dividers, PFD, pumps, hold, vcwin, bias), with the architecture's
  target values (Loop design).
- `runner.py`: builds the RTL for Icarus (timescale 1 ps, given here and not in the RTL) and runs
  the bench through cocotb's runner.
- `test_logic.py`: `pytest tb` runs each cocotb test in its own simulator run, and applies the
  planted bugs of `faults/` to a copy of rtl/: each must make its named test fail.
- `logic_bench.py`: runs the whole cocotb bench once and prints `failures`, `lor_periods` and
  `no_band_flag_us` (specification rows logic_tests, reference_loss, no_band); it exits non-zero
  when the bench cannot run or a figure cannot be measured.
- `cosim_demo.sp`, `test_cosim.py`: the logic in ngspice through d_cosim and Verilator, in ideal
  surroundings: reset, bias, ring release, the band search's codes, LOCK. Needs `make rtl`
  (rtl/rtl.mk); `test_cosim.py` builds it and runs the deck in a folder under build/tb/.

Runs go under `build/tb/`. Commands, from the project's root with its venv:

    python -m pytest tb
    python tb/logic_bench.py
    make -f rtl/rtl.mk rtl && (cd build && ngspice -b ../tb/cosim_demo.sp)

## Reading the stand-in's figures

The stand-in is not the project's model (model/): it has no noise, no corner and no measured
band table. Lock times it gives (about 5.8 us from reset release, with BIAS_OK 1 us after bias
EN) follow from the sequencer's timers, not from transistors. The reference-loss times use the
mechanism of design review R12: once DN sticks, the ring runs at (1 - alpha) f while cp_prop is
enabled, at alpha = 0.35; the slowing stops when cp_prop is tri-stated.
