# yelring

yelring is clock-generation IP for the fabric of a network-on-chip switch: an integer-N,
dual-path ring PLL on SKY130 that multiplies a 50 MHz reference to 600 to 1000 MHz in 100 MHz
steps (N = 12 to 20), with a three-stage current-starved ring oscillator in sixteen overlapping
bands, a proportional pump straight into the ring's starving node and an integral pump on a MIM
hold capacitor ahead of a V-to-I converter, a self-biased supply-independent bias, a glitch-free
output gate, and a built-in frequency self-test. It is designed at transistor level: every analog
and clock block is an xschem schematic of kit devices, the levels above them are hand-written
SPICE, and the start-up sequencer, lock and loss-of-reference logic is synthesisable
SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Verilator.

## Block diagram

```
 RST_N, STBY_N ---->+------------------ yelring_ctrl (SystemVerilog, rtl/) ---------------------+
 REF -------------->| sequencer, lock (REF) | reference loss (FB) | [registers, monitor: next]  |
 GATE_EN, M, BOVR ->+--^bias_ok-^above/below-^fb-^up/dn----v bias_en,fast v stby v band v m ---+
                                                           v prop_en v int_en v gate v preset
 REF --> [pfd] --UP,DN--+--> [cp_int] --VC--+--> [hold: 40 pF MIM, preset buffer to VREF]
                        |                   +--> [vcwin: VC vs VREF +- 0.15 V] --ABOVE, BELOW
                        |                   +--> [vi: PMOS pair, degenerated] --I_int--\
                        +--> [cp_prop] -------------------------------------I_prop------+--> ISUM
 [bias: PTAT + CTAT, start-up, filtered] --NBIAS, VREF--> vi, osc band DAC, vcwin         |
                               [osc: master at ISUM, 3-stage ring, band DAC]--NCTL--> both pumps
                                                                              |--CK
        FB <-- [divm: /6../10] <-- [div2: TSPC] <-----------------------------+
        MON <-- [div16] <-----------------------------------------------------+
        CLKOUT (100 fF) <-- [obuf] <-- [cgate: glitch-free] <-----------------+
```

## Results

Every figure is from the **schematic** (kit devices, the ring's explicit wire-load capacitors);
no block is drawn yet and the loop model is not built, so no figure comes from the model or the
extracted layout. The datasheet (`doc/datasheet.md`) has the block figures and the runs' commands.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| loop_lock, tt | ≤ 20 µs | 5.445 µs | schematic | `signoff sim signoff/yelring.toml loop --corner tt,ss,ff` (logic before FAST was held to ring release) |
| loop_lock, ss | ≤ 20 µs | 10.99 µs | schematic | `signoff sim signoff/yelring.toml loop --corner tt,ss,ff` (logic before FAST was held to ring release) |
| loop_lock, ff | ≤ 20 µs | 5.345 µs | schematic | `signoff sim signoff/yelring.toml loop --corner tt,ss,ff` (logic before FAST was held to ring release) |
| power, tt, N = 20 | ≤ 10 mW | 2.894 mW (lock at 5.57 µs, CLKOUT 999.9 MHz) | schematic | `python3 benches/pll.py power --out build/pwr_tt2` (same logic) |
| logic_tests | 0 | 0 failed cases | logic alone (cocotb, Icarus) | `signoff sim signoff/yelring.toml logic` |
| reference_loss | ≤ 4 periods | 3.547 periods | logic alone | same |
| no_band | ≤ 20 µs | 5.171 µs | logic alone | same |
| band_overlap, lock_time, bandwidth_low/high, peaking, jitter, ref_spur, hold_drift, duty, model_agreement, selftest_clean, flow_* | | not measured: benches not built | | `signoff/pending` |

Plots: `doc/plots/lock_transient.png` (the whole transistor loop locking at tt, `make demo`),
`doc/plots/osc_tuning_tt.png` (the ring's tuning per band at tt, `make plots`); both are made by
`doc/plot.py`.

## Set-up and use

A fresh machine of this kind (ngspice 45, xschem, Verilator, Icarus, the SKY130 kit in
`$PDK_ROOT`, and the `signoff` command) needs two commands:

    make demo    # the whole transistor loop locking at tt, and doc/plots/lock_transient.png
    make test    # netlists, logic, the project's own tests, then signoff run and signoff/pending

`make test` is what CI runs (`.ci/run` installs the Python packages of `requirements.txt` into
`.venv` first). Other targets: `make netlists`, `make rtl`, `make bench B=osc_tune CORNER=tt` (one
block bench at one corner), `make beh` (the behavioural loop at N = 12 and 20, the fast check of
logic changes).

## Sign-off

The project needs the machine's sign-off command, `signoff`: `signoff run signoff/yelring.toml`
judges every row of the specification at its corners and prints a verdict as its last line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list,
`signoff/pending`, which CI prints after the run; the project stands at `SIGNOFF OPEN` today.

## Repository

| Folder | What |
|---|---|
| `cells/NAME/NAME.sch` | leaf cells, xschem schematics with the reason for each size beside the device |
| `spice/` | the hand-written top level `yelring_core.spice`, the logic's wrapper, and `behavioural/` stand-ins |
| `rtl/` | the logic (SystemVerilog) and its co-simulation build |
| `benches/` | one deck a block, and `pll.py`, the whole-loop command bench (`loop`, `power`) |
| `tb/` | the logic's cocotb bench under Icarus |
| `model/` | the loop model |
| `tests/` | pytest: measurements against synthetic clocks, the behavioural loop |
| `signoff/` | the sign-off configuration, the specification's locked limits, the pending list |
| `doc/` | datasheet, block interfaces, design failures, review table, plots |
