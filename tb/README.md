# Logic testbench

The cocotb testbench of `yelring_ctrl` runs under Icarus with its loops closed around the loop
model (`model/loop.py`), edge by edge. The register port is driven by a small APB master on a
25 MHz PCLK, and every flag is read back through it.

| File | Contents |
|---|---|
| `ctrl_tests.py` | the cocotb cases; `make_loop` is the one place that chooses the loop around the logic |
| `loop_driver.py` | the model between the logic's pins: its outputs go to the model as they change, and the model's edges reach the pins to the picosecond |
| `bench.py` | register map, APB master, reset and start-up, signal watches shared by the cases |
| `corner_runs.py` | the cold start and the self-test around one corner's fitted model, run by the `model` and `selftest` benches through `benches/rtl_loop.py` |
| `runner.py` | builds the RTL for Icarus (timescale 1 ps) and runs the cases through cocotb's runner |
| `test_logic.py` | pytest: each case in its own simulator run, and the planted bugs of `faults/` |
| `logic_bench.py` | the whole testbench in one run, then the planted bugs, printing `failures`, `lor_periods`, `no_band_flag_us`, `cold_start_us` and `planted_caught` |
| `netlist_digest.py`, `test_netlist_digest.py` | the netlists' digests, taken without their schematic path lines, against those the parameter set was fitted on |
| `cosim_demo.sp`, `test_cosim.py` | the logic in ngspice through d_cosim and Verilator, in ideal surroundings |

The cases use one parameter set, `tests/cases/logic_params.json`, which
`tests/cases/logic_params.py` writes from a model fit at tt. The reference-loss cases replace its
proportional gain with each corner's fitted gain from the same generator, and FB is high for
ceil(M/2)/M of its period as divm makes it. The set holds the digests of the netlists it was
fitted on, and the bench refuses to run, naming the cells, when `build/netlist/` differs; the
generator is then rerun. A case disturbs the loop only through the model's bench
controls: a frequency scale, offset and drift of the ring, an extra current out of VC, a scale on
both pumps, a jump of the dividers' phase, a stopped or resumed reference, FB and DN delays as the
logic sees them, FB scripted edge by edge, a ring measured dead, and a bias that never starts.

Each planted bug in `faults/` is a patch applied to a copy of `rtl/`; its first lines say which
case must fail on it.

Runs go under `build/tb/`. From the project's root with its venv:

    python -m pytest tb
    python tb/logic_bench.py
    make rtl && (cd build && ngspice -b ../tb/cosim_demo.sp)
