# yelring

yelring is clock-generation IP for the fabric of a network-on-chip switch: an integer-N,
dual-path ring PLL on SKY130 that multiplies a 50 MHz reference to 600 to 1000 MHz in 100 MHz
steps (N = 12 to 20), with a built-in frequency self-test. A three-stage current-starved ring runs
in sixteen overlapping bands set by a current DAC. The proportional pump injects straight into
the ring's starving node and the integral pump charges a MIM hold capacitor ahead of a V-to-I
converter, and both pumps mirror the ring's own master, so the loop gain tracks the ring across
bands and corners. A self-biased bias cell, a glitch-free output gate and an APB register port
complete the IP. Every analog and clock block is an xschem schematic of kit devices, the levels
above them are hand-written SPICE, and the sequencer, lock, reference-loss, register and monitor
logic is synthesisable SystemVerilog, co-simulated with the transistors through ngspice's d_cosim
and Verilator.

## Block diagram

```
 RST_N, STBY_N ---->+-------------------- yelring_ctrl (SystemVerilog, rtl/) -------------------+
 REF -------------->| sequencer, lock (REF) | reference loss (FB) | registers (PCLK) | monitor  |
 PCLK, APB -------->+--^bias_ok-^above/below-^fb-^up/dn/upl/dnl-^mon--v bias_en,fast v stby v band
                                                          v m v prop_en v int_en v gate v preset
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

Figures come from the schematic of every block but the oscillator, which is drawn in Magic and
simulated from its extraction in every row, or from the loop model fitted at each corner on those
transistors. The worst figure over the sign-off's corners (tt, ss, ff, sf, fs, and −40 and 125 °C
where the row asks) is given, from one clean-clone run of `bash .ci/run` (ci-clone-16 in the
datasheet), but for monitor_accuracy (run monitor-corners, schematic) and the four flow rows
(run flow-sdc5, the logic's OpenROAD flow).

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| band_overlap | ≥ 2 bands | 2 | extracted oscillator |
| lock_time (ss) | ≤ 20 µs | 8.674 µs | model with the logic's RTL |
| bandwidth | 1 to 5 MHz | 1.412 to 2.572 MHz | model |
| peaking | ≤ 1.5 dB | 1.282 dB | model |
| jitter | ≤ 15 ps | **70.39 ps, unmet** | model (estimate) |
| ref_spur | ≤ −35 dBc | −46.1 dBc | schematic, ring gain from the extraction |
| power (tt, N = 20) | ≤ 10 mW | 3.225 mW | whole deck, extracted oscillator |
| hold_drift (125 °C) | ≤ 2 % | 0.077 % | model |
| duty | ≥ 40 % | 43.39 % | extracted oscillator, 100 mismatch runs |
| loop_lock (phase step, tt, ss, ff) | ≤ 20 µs | 2.38 µs | whole deck, extracted oscillator |
| loop_lock_typical (cold start, tt) | ≤ 20 µs | 6.805 µs, CLKOUT 600 MHz | whole deck with the logic |
| model_agreement (second edge to 4 µs after the step) | ≤ 20 % | 7.894 % | model against the whole deck |
| selftest_clean | 0 flags | 0 | model with the logic's RTL |
| logic_tests, reference_loss, no_band | 0, ≤ 4 periods, ≤ 20 µs | 0, 3.389, 6.261 µs | logic alone |
| osc_park_ck, osc_park_idd, osc_park_phase (standby, tt, ss, ff, −40 and 125 °C) | ≤ 10 % of VDD, ≤ 1.05, ≥ 40 % | 0.415 %, 1.008, 44.59 % | extracted oscillator in the analog top level |
| park_aperture (STBY_N and GATE at and just past the park's critical instant, tt, ss, ff, −40 and 125 °C) | ≥ 40 % | unmet: a standby just past the instant cuts a CLKOUT phase to 9.86 % (tt, 125 °C), 11.71 % (ss, 125 °C) and 37.69 % (ff, 125 °C), and at ss, −40 °C the ring parks about four periods late (0 %) | extracted oscillator in the analog top level |
| osc_band_overlap (the drawn oscillator alone) | ≥ 2 bands | 2 | extracted oscillator; SIGNOFF PASS |
| monitor_accuracy (stretch) | ≤ 1 % | 0.391 % | transistor div16, the monitor's RTL |
| flow_setup (slow library corner, 5 % derate) | ≥ 0 ns | **−0.555 ns, unmet** | the logic's OpenROAD flow |
| flow_hold, flow_drc, flow_antenna | ≥ 0 ns, 0, 0 | +0.109 ns, 0, 0 | the logic's OpenROAD flow |

The drawn oscillator measures 20311 µm² with 1166.2 fF of extracted wiring, and the logic is
2033 sky130hd cells in 55416 µm² of core. The jitter estimate is set by the flicker noise of the
ring's master chain, the logic misses setup at the slow library corner on one half-period
path of the reference-loss detector, and a standby just past the park's critical instant still
cuts a CLKOUT phase. The three rows stay open on the pending list (`signoff/pending`),
with the nominal bandwidth, the tuning slope at ss, the PFD's reset window, the cold start's
7 µs aim and the misses found at the corner crossings. The datasheet gives
every figure with its margin, source and run.

## Set-up and use

A machine with ngspice 45, xschem, Magic, netgen, Verilator, Icarus, OpenROAD and Yosys with
the OpenROAD flow scripts in `$FLOW_HOME`, the SKY130 kit in `$PDK_ROOT` and the `signoff` command needs two commands, which build the Python environment of `requirements.txt`
in `.venv` themselves:

    make demo    # the whole transistor loop's cold start at tt, and doc/plots/lock_transient.png
    make test    # netlists and logic, the pending list, then the project's tests beside signoff run

`make test` is what CI runs. Other targets are `make netlists`, `make layout` (the drawn
oscillator's GDS from `layout/osc.tcl`), `make extracted` (its extraction, for runs outside the
sign-off), `make rtl`, `make bench
B=osc_tune CORNER=tt` (one bench at one corner), `make plots` (the datasheet's other plots),
`make beh` (the behavioural loop at N = 12 and 20, a fast check of logic changes), `make flow`
(the logic through the kit's OpenROAD flow into `build/flow/`) and `make crossings` (every block's
shortest bench at the crossings of supply, temperature and passives, about 3.8 CPU-hours, outside
CI).

## Sign-off

The project needs the machine's sign-off command, `signoff`. `signoff run signoff/yelring.toml`
judges every row of the specification at its corners and prints a verdict as its last line, with
the oscillator simulated from its extracted layout. `signoff run signoff/osc.toml` judges the
drawn oscillator alone: DRC in Magic's full rules and the kit's KLayout deck, LVS against its
schematic, and its band row on the extraction. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means every failure is on the pending list, `signoff/pending`, which CI prints. `make test` runs
both configurations beside the project's own tests.

## Repository

| Folder | Contents |
|---|---|
| `cells/NAME/NAME.sch` | leaf cells, xschem schematics with the reason for each size beside the device |
| `layout/osc.tcl` | the oscillator's layout, one Magic Tcl script |
| `spice/` | the hand-written levels `yelring_core` and `yelring_ana`, the logic's wrapper, and `behavioural/` stand-ins |
| `rtl/` | the logic (SystemVerilog) and its co-simulation build |
| `benches/` | one deck a block, and `pll.py`, the command bench of the model and the whole loop (`model`, `hold`, `selftest`, `loop`, `step`, `power`) |
| `model/` | the loop model, its fit, small-signal analysis and jitter estimate |
| `tb/` | the logic's cocotb bench under Icarus, closed around the model |
| `tests/` | pytest: measurements against known signals, the model, planted faults |
| `flow/` | the logic's OpenROAD flow: its configuration, SDC, hooks and the `flow` bench |
| `signoff/` | the sign-off configuration, the specification's locked limits, the pending list |
| `doc/` | datasheet, interfaces, design failures, review table, plots and their generator |
