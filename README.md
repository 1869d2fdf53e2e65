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

@RESULTS@

## Set-up and use

A fresh machine of this kind (ngspice 45, xschem, Verilator, Icarus, the SKY130 kit in
`$PDK_ROOT`, and the `signoff` command) needs two commands:

    make demo    # the whole transistor loop locking at tt, and docs/plots/lock_transient.png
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
| `model/` | waveform measurements, deck assembly, plots |
| `tests/` | pytest: measurements against synthetic clocks, the behavioural loop |
| `signoff/` | the sign-off configuration, the specification's locked limits, the pending list |
| `docs/` | datasheet, block interfaces, design failures, review table, plots |
