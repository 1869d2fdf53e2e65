# Logic testbench

The cocotb testbench of `yelring_ctrl` runs under Icarus with its loops closed around a time-domain
stand-in of the analog blocks. The register port is driven by a small APB master on a 25 MHz PCLK,
and every flag is read back through it.

| File | Contents |
|---|---|
| `ctrl_tests.py` | the cocotb cases; `make_loop` is the one place that chooses the loop around the logic |
| `loop_standin.py` | ring, dividers, MON, PFD with UPL and DNL, pumps, hold, vcwin and bias, edge by edge |
| `runner.py` | builds the RTL for Icarus (timescale 1 ps) and runs the cases through cocotb's runner |
| `test_logic.py` | pytest: each case in its own simulator run, and the planted bugs of `faults/` |
| `logic_bench.py` | the whole testbench in one run, printing `failures`, `lor_periods`, `no_band_flag_us` and `cold_start_us` |
| `cosim_demo.sp`, `test_cosim.py` | the logic in ngspice through d_cosim and Verilator, in ideal surroundings |

Each planted bug in `faults/` is a patch applied to a copy of `rtl/`; its first lines say which
case must fail on it.

Runs go under `build/tb/`. From the project's root with its venv:

    python -m pytest tb
    python tb/logic_bench.py
    make rtl && (cd build && ngspice -b ../tb/cosim_demo.sp)

The stand-in is not the project's loop model. It uses the loop's design targets (band 0 at
520 MHz, 45 MHz a band, 250 MHz/V, α = 0.2, β = 0.4, 40 pF, BIAS_OK 0.6 µs after bias EN), has no
noise and no corner, and its lock times follow from the sequencer's waits. After the reference
stops, DN sticks and the ring runs at (1 − α) f until cp_prop is tri-stated.
