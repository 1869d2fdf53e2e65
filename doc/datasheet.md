# yelring datasheet

yelring is an integer-N, dual-path ring PLL on SKY130 that multiplies a 50 MHz reference to 600 to
1000 MHz in 100 MHz steps (N = 2·M = 12 to 20) for the fabric clock of a network-on-chip switch. A
three-stage current-starved ring runs from a diode master at the summing node ISUM, in sixteen
bands set by a 4-bit current DAC. The proportional pump injects its current straight into ISUM, so
the loop's zero comes from the ring's own current rather than from a resistor, and the integral
pump charges a 40 pF MIM hold capacitor whose voltage VC reaches ISUM through a degenerated V-to-I
converter. Both pumps mirror NCTL, the master's filtered gate, so their currents and the ring's
gain scale together across bands and corners. The oscillator is the one drawn block: its layout,
a Magic Tcl script, is extracted, and every row simulates the extraction. A self-biased bias cell gives NBIAS and VREF, the
middle of VC's window. The logic searches the band at start-up, closes the loop, watches lock and
the reference, gates the output glitch-free, and runs a frequency self-test that counts CK/16 over
256 reference cycles.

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

## Pins

| Pin | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ± 5 % |
| REF | in | 50 MHz reference |
| RST_N | in | active-low reset; its release starts the sequence below |
| STBY_N | in | active-low standby: closes the output gate and parks the ring, with no REF edge needed |
| PCLK | in | register clock, asynchronous to REF |
| PSEL, PENABLE, PWRITE, PADDR[2:0], PWDATA[7:0] | in | register port (APB3 subset, no wait states) |
| PRDATA[7:0] | out | read data |
| CLKOUT | out | gated clock, N × 50 MHz into 100 fF |
| LOCK | out | high while the loop is locked |
| LOR | out | loss of reference, sticky |
| FAIL | out | sticky on REF_DEAD, NO_BAND, LOCK_FAIL or BIAS_FAIL |

## Registers

Sticky bits are cleared by writing 1 to them. Bits not listed read 0.

| Address | Register | Access | Bits |
|---|---|---|---|
| 0 | CTRL | read-write | [3:0] M, reset 6 (a write outside 6 to 10 is refused and sets M_ERR); [4] GATE_EN, reset 0; [5] BOVR_EN, reset 0; [6] ST_START, writing 1 starts a self-test, reads 0 |
| 1 | BOVR | read-write | [3:0] band override, used at the next start while BOVR_EN is set |
| 2 | STATUS | read, write 1 to clear | [0] LOCK (live); [1] LOR, [2] REF_DEAD, [3] NO_BAND, [4] LOCK_FAIL, [5] BIAS_FAIL, [6] WRONG_BAND, [7] M_ERR (sticky) |
| 3 | SELFTEST | read, write 1 to clear | [0] DONE, [1] STUCK, [2] WRONG, [3] WRONG_BAND, [4] DEADREF (sticky); [5] BUSY (live) |
| 4 | BAND | read-only | [3:0] band chosen by the search |
| 5 | MONCNT_LO | read-only | monitor count [7:0] |
| 6 | MONCNT_HI | read-only | monitor count [11:8] in [3:0] |

REF_DEAD is raised from PCLK when 64 PCLK cycles pass with no REF edge (2.56 µs at 25 MHz), so a
reference that is dead from reset is reported although every REF-clocked part is stopped. The
self-test counts MON (CK/16) over 256 reference cycles and expects 16·N. It flags STUCK for no
count, WRONG for a count off by more than 1 %, WRONG_BAND for VC outside its window, and DEADREF
when MON runs with no reference, and it ends its window whether or not the loop locked.

## Start-up sequence

The sequencer runs on REF (20 ns a cycle). Each wait is set from the settling it covers at the
slow corner. The settling times below are schematic figures from the bias_start and hold_preset
benches at tt, ss and ff (run bias-hold-corners); the preset's figure at ss, −40 °C is from the
review table's runs.

| Step | Wait | Covers |
|---|---|---|
| reset release: bias EN, FAST (NBIAS filter bypassed) and PRESET (VC to VREF) on | up to 250 cycles for BIAS_OK, else BIAS_FAIL | BIAS_OK 0.46 µs at tt, 0.59 µs at ss |
| BIAS_OK: hold the VC preset | 41 cycles (0.82 µs) | NBIAS within 0.5 mV 0.41 µs after BIAS_OK at ss, and the preset within 10 mV in 0.50 µs at ss (0.56 µs at ss, −40 °C) |
| FAST off, ring and dividers released at band 8 | 8 cycles | ring restart, the count's synchroniser, and the reference-loss detector learning band 8's FB |
| binary band search, MSB first: each trial band settles 4 cycles and is counted over 16 (the last over 64) | 3 × (4 + 16) + (4 + 64) cycles | band-step settling (row band_step_settle) |
| final band applied with the loop open and VC preset | 8 cycles | the trial wait, twice |
| PRESET off, both pumps and vcwin on | 90 cycles, or 30 when VC has held past an edge of its window for 16 cycles | three time constants of the loop's 0.6 µs slow pole |
| VC outside the window: one band step, preset, settle again | at most 4 steps; past band 0 or 15: NO_BAND | |
| two good 16-cycle windows: LOCK | 16 windows without: LOCK_FAIL | |

A window is good when FB counts 16 ± 1 against REF, no UP or DN pulse outlives its own delayed
copy (the PFD's reset path plus about 0.25 ns, caught in UPL and DNL and cleared every window),
and, before the first lock, VC lies inside its window (vcwin's thresholds, −152.5 and +150.3 mV
from VREF at tt, ci-clone-9). After the first lock VC outside the
window sets WRONG_BAND and leaves LOCK and the gate alone. LOCK drops on a count error, on two
windows in a row with a wide pulse, or on a reference loss. CLKOUT runs only while GATE_EN and
LOCK are set.

## Reference loss, hold and standby

The reference-loss detector samples a three-bit Gray count of REF edges on FB's falling edge
whenever the dividers run. With the pumps on, the first sample with no new REF edge tri-states
cp_prop, the second tri-states cp_int and raises LOR, at worst 3.389 reference periods after the
last edge (limit 4, logic alone, ci-clone-16). The output then runs on in hold: VC keeps its
charge, and the frequency drifts by at most 0.077 % over 20 µs at 125 °C (model, ci-clone-16).
After 16 good reference cycles with the reference back the gate closes, the search runs again and
the gate reopens with the new LOCK; LOR stays set until it is cleared. Two holds with no lock
between them end in LOCK_FAIL.

During start, the band search and the close, with the pumps off, the trial band's FB may run
several times faster than REF, so a single FB interval without a REF edge is normal there. A miss
is then a run of such intervals longer than twice the longest of the band's own recent runs plus
two (at most six), or two in a row for a band slower than REF. It raises LOR and restarts the
sequence from the VC preset through the same hold path, so a gap in the reference is never read
as a fast band. With REF paused for 1 µs in the first search trial at N = 20 the loop locks
8.35 µs after REF returns, with LOR set and NO_BAND clear (cocotb, run logic-refgap).

STBY_N low or GATE_EN low closes the gate with no REF edge needed, and STBY_N also parks the ring
with CK low. The oscillator's park request latch takes STBY_N while CK is low and closes as CK
rises; the park latch then clears the run latch while X1 and CK are both high, a window that opens
as X1 rises, within about a tenth of a period of CK's rise, so a request taken as CK rises may
still be settling when it opens. CK stays below 0.42 % of VDD from two periods after STBY_N
falls. Parked, the oscillator draws only its master, DAC and starving-mirror current, 476 to
743 µA at the band nearest 1000 MHz and at most 1.008 times its current before the ring was
released. STBY_N's rise clears the request at once and restarts the ring with a full first phase,
CK's first rise 0.96 to 1.48 ns after it. No CK phase around a park or restart is shorter than
44.59 % of the running period (osc_park at tt, ss and ff, −40 and 125 °C, extracted layout, run
park-request). A standby at the park's critical instant is not yet safe: with STBY_N and GATE
falling together just past the instant at which the park moves a cycle, the request is still
moving when the park latch's window opens, CK's next low phase stretches and the high phase after
it reaches CLKOUT cut, at the band nearest 1000 MHz, to 9.86 % of the running period at tt,
125 °C, 11.71 % at ss, 125 °C and 37.69 % at ff, 125 °C, and at ss, −40 °C the ring parks only
about four periods after STBY_N (park_aperture, extracted layout, runs ci-clone-17 and
park-aperture-fine); tt and ff at −40 °C read 46.57 and 43.75 %, and the bands nearest 600 MHz
45.58 % or more. This miss is open. Standby
drops LOCK and tri-states both pumps at once, and the restart runs from the VC preset, so the gate
reopens only with a new LOCK. A reset drives the gate low and parks the ring together, and cgate
clears its flip-flops once CK has been low longer than any running low phase, so no short pulse
escapes at the restart.

## Results against the specification

Every figure below names its run (the table of runs is at the end) and its source: the
**extracted layout** (the oscillator, drawn in Magic and extracted with its wiring capacitance,
beside the other blocks' schematics), the **schematic** (xschem netlists of kit devices), the
**model** (the loop model of `model/`, fitted at each corner from block simulations in the same
run, on the extracted oscillator), or the logic alone. The corners are the sign-off's: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C,
resistors and capacitors high), ff (1.89 V, −40 °C, low), sf and fs (1.8 V, 27 °C). band_overlap
runs each corner at −40 and 125 °C, and hold_drift at 125 °C.

| Row | Limit | Worst figure | Margin | All corners | Source | Run |
|---|---|---|---|---|---|---|
| band_overlap: bands holding each output over the pump's window | ≥ 2 | 2 (every corner and temperature) | 0 bands | 3 at tt and sf; band 15 at VREF 1131.5 MHz at ss, −40 °C, the slowest | extracted layout | ci-clone-16 |
| lock_time: reset release to LOCK, worst of N = 12 to 20 | ≤ 20 µs at ss | 8.674 µs (N = 20) | 11.326 µs | tt 7.134, ff 6.714, sf 7.154, fs 9.194 µs | model, with the logic's RTL | ci-clone-16 |
| bandwidth_low: least bandwidth over N = 12 to 20 | ≥ 1 MHz | 1.412 MHz (ss, N = 20) | 0.412 MHz | 1.412 to 1.915 MHz, the least of each corner | model | ci-clone-16 |
| bandwidth_high: greatest bandwidth over N = 12 to 20 | ≤ 5 MHz | 2.572 MHz (tt, N = 12) | 2.428 MHz | 1.732 to 2.572 MHz, the greatest of each corner; 2.001 MHz at tt, N = 16 | model | ci-clone-16 |
| peaking | ≤ 1.5 dB | 1.282 dB (ff, N = 20) | 0.218 dB | 0.794 to 1.282 dB, the worst of each corner | model | ci-clone-16 |
| jitter: 10 kHz to 25 MHz at 800 MHz | ≤ 15 ps | **70.39 ps (ff), unmet** | −55.39 ps | 31.65 to 70.39 ps | model (estimate from ISF and .noise) | ci-clone-16 |
| ref_spur | ≤ −35 dBc | −46.1 dBc (sf) | 11.1 dB | −60.6 to −46.1 dBc; ff −46.2 dBc | schematic (PFD, pumps), ring gain measured on the extracted layout | ci-clone-16 |
| power: whole deck at N = 20, locked, CLKOUT into 100 fF | ≤ 10 mW at tt | 3.225 mW | 6.775 mW | CLKOUT 999.95 MHz | extracted layout, whole deck | ci-clone-16 |
| hold_drift: over 20 µs after both pumps are tri-stated, 125 °C | ≤ 2 % | 0.077 % (ff) | 1.923 % | 0.019 to 0.077 %; the step at the instant of the hold −0.43 to −1.17 % | model, leakage from the schematic | ci-clone-16 |
| duty: least phase against the nominal period, 20 mismatch samples a corner | ≥ 40 % | 43.39 % (ff) | 3.39 % | 100 runs, with a reset while running in each | extracted layout | ci-clone-16 |
| loop_lock: phase step settled within 0.1 ns of its final error (step bench, 4 µs) | ≤ 20 µs | 2.38 µs (ss) | 17.62 µs | tt 2.02, ss 2.38, ff 1.50 µs | extracted layout, whole deck | ci-clone-16 |
| loop_lock_typical: cold start, N = 12 | ≤ 20 µs at tt | 6.805 µs | 13.195 µs | band 1, CLKOUT 600 MHz, no CLKOUT edge before LOCK, lock held | extracted layout, whole deck with the logic | ci-clone-16 |
| model_agreement: RMS difference from the second reference edge to 4 µs, against the transistors' own RMS | ≤ 20 % | 7.894 % (ff) | 12.106 % | tt 6.501, ss 3.680, ff 7.894 % | model and extracted layout | ci-clone-16 |
| selftest_clean: self-test flags at N = 16 | = 0 | 0 | 0 | 0 at tt, ss and ff, count 256 of 256 | model with the logic's RTL | ci-clone-16 |
| logic_tests | = 0 failed | 0 | 0 | | logic alone | ci-clone-16 |
| reference_loss | ≤ 4 periods | 3.389 periods | 0.611 periods | 150 stop cases over N = 12 to 20 and five corners' α | logic alone | ci-clone-16 |
| no_band | ≤ 20 µs | 6.261 µs | 13.739 µs | | logic alone | ci-clone-16 |
| flow_setup: worst setup slack, slow library corner, 5 % derate | ≥ 0 ns | **−0.555 ns, unmet** | −0.555 ns | fast +0.966 ns | the logic's OpenROAD flow | flow-sdc5 |
| flow_hold: worst hold slack, fast library corner | ≥ 0 ns | +0.109 ns | 0.109 ns | slow +0.192 ns | the logic's OpenROAD flow | flow-sdc5 |
| flow_drc: the routed logic's violations | = 0 | 0 | 0 | | the logic's OpenROAD flow | flow-sdc5 |
| flow_antenna: antenna violations | = 0 | 0 | 0 | | the logic's OpenROAD flow | flow-sdc5 |
| osc_park_ck: highest CK from two periods after STBY_N falls until it rises (the project's own row) | ≤ 10 % of VDD | 0.415 % (ff, 125 °C) | 9.585 % | tt, ss and ff at −40 and 125 °C; bands 0 and 15 and the band nearest 1000 MHz | extracted layout | park-request, ci-clone-16 |
| osc_park_idd: the oscillator's current in standby over its parked current (the project's own row) | ≤ 1.05 | 1.008 (ff, 125 °C) | 0.042 | 476 to 743 µA parked at the band nearest 1000 MHz | extracted layout | park-request, ci-clone-16 |
| osc_park_phase: shortest CK phase around a park and restart (the project's own row) | ≥ 40 % | 44.59 % (ff, 125 °C) | 4.59 % | 44.59 to 46.64 % | extracted layout | park-request, ci-clone-16 |
| park_aperture: CLKOUT's shortest phase with STBY_N and GATE falling together, bisected to under 0.01 fs onto the instant at which the park moves a cycle, then stepped at 0.02 to 5 fs on both sides of it and refined around the shortest phase (the project's own row) | ≥ 40 % | unmet: 0 % (ss, −40 °C: the ring still running 3.5 periods after STBY_N, 0.02 fs past the instant) | −40 % | at the band nearest 1000 MHz 9.86 % (tt, 125 °C, 0.019 fs past the instant), 11.71 % (ss, 125 °C, 0.453 fs past it), 37.69 % (ff, 125 °C), 46.57 % (tt, −40 °C), 43.75 % (ff, −40 °C); at the band nearest 600 MHz 45.58 to 48.62 % | extracted layout | ci-clone-17, park-aperture-fine |
| band_step_settle (the project's own row) | ≤ 40 ns | 29.3 ns (ss) | 10.7 ns | tt 25.3, ff 20.4 ns | extracted layout | ci-clone-16 |
| osc_band_overlap (the drawn oscillator alone) | ≥ 2 | 2 | 0 bands | 2 at tt and ss at −40 and 125 °C and at ff, 125 °C; 3 at ff, −40 °C | extracted layout | ci-clone-16 |
| jitter_stretch (stretch) | ≤ 12 ps | 70.39 ps (ff), unmet | −58.39 ps | | model | ci-clone-16 |
| monitor_accuracy (stretch) | ≤ 1 % | 0.391 % (ss, N = 16) | 0.609 % | 0 at tt, ff, sf and fs; every N from 12 to 20 | schematic (div16 and its loads), the monitor's RTL | monitor-corners |
| hold_step (stretch, no limit) | | −1.17 % (ff) | | −0.43 to −1.17 % | model | ci-clone-16 |

Planted faults, each a patch applied to a copy of the project by the sign-off: a stuck oscillator,
a dead reference and a wrong band (each must raise a self-test flag, selftest_clean; the stuck
oscillator and the wrong band are patched in the oscillator's schematic and in its layout script
alike, since every row simulates the extraction), the hold capacitor's multiplier losing a digit
(peaking), the integral pump's DN source doubled (ref_spur: −27.7 dBc at tt and −27.4 dBc at ss
with the patch, run spur-fault), the reference-loss detector's one-bit toggle (logic_tests), and two
slips in the model's code, α about doubled in the proportional pump and β·α 1.6 times its fitted
value in the integral pump. The model's slips are caught by replaying the recorded transistor step
at tt against the model (`tests/test_step_case.py` on `tests/cases/step_tt.json`, written from
signoff-drawn's run at tt on the extracted oscillator): the clean model reads 7.49 %, α doubled
38.0 % and β·α × 1.6 31.2 %, against the 20 % of model_agreement, and the replay test itself
requires the integral gain at 0.5 and 1.6 times its fitted value to read over 20 %. All eight were
caught in ci-clone-16. The oscillator's own configuration plants a ninth, a slip in the layout
script (the stage-3 NMOS inverter's gate drawn on X1), caught by LVS in ci-clone-16.

## Power by block

The power bench runs the whole deck locked at N = 20 (CLKOUT 999.93 MHz into 100 fF, output gate
open, monitor off) and reads each block's supply current through its own ammeter over the last
twelve reference cycles. The figures are at tt, with the oscillator from its extracted layout and
every other block from its schematic (run power-blocks).

| Block | Power (µW) | Share |
|---|---|---|
| osc (master, ring, band DAC, CK buffer) | 1688 | 55.2 % |
| obuf (CLKOUT into 100 fF) | 657.5 | 21.5 % |
| vi | 262.7 | 8.6 % |
| cp_prop | 122.2 | 4.0 % |
| bias | 89.85 | 2.9 % |
| div2 | 60.2 | 2.0 % |
| cp_int | 52.49 | 1.7 % |
| cgate | 51.83 | 1.7 % |
| divm | 38.19 | 1.2 % |
| pfd | 34.61 | 1.1 % |
| hold, vcwin, div16 (off while locked) | under 0.01 | |
| total | 3057 | 3.057 mW against the 10 mW of the power row |

The logic is not in this deck. Its power follows from the OpenROAD flow's netlist (see the logic's
implementation below).

## Loop at tt (model, extracted oscillator, ci-clone-9)

Each N's band is the one the cold start with the logic's RTL locks, and VC is where that band runs
at N × 50 MHz. ζ, the zero and K_ico are the linearised loop's at the static phase error the
integral pump settles to; bandwidth and peaking come from the edge-by-edge model. The ring is
fitted on the extracted oscillator.

| N | band | VC − VREF (mV) | K_ico (MHz/µA) | ζ | zero (MHz) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|
| 12 | 1 | −15.76 | 3.186 | 1.381 | 0.2128 | 2.013 | 0.7867 |
| 14 | 2 | −22.57 | 2.974 | 1.371 | 0.213 | 1.999 | 0.7958 |
| 16 | 3 | −3.98 | 2.782 | 1.358 | 0.2141 | 2.303 | 0.7088 |
| 18 | 4 | +40.97 | 2.613 | 1.35 | 0.214 | 1.952 | 0.8378 |
| 20 | 5 | +116.40 | 2.361 | 1.348 | 0.2027 | 1.818 | 0.8276 |

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f at VREF (MHz) | 492 | 606 | 708 | 801 | 887 | 966 | 1039 | 1107 | 1172 | 1232 | 1289 | 1342 | 1392 | 1439 | 1483 | 1524 |
| K_ico (MHz/µA) | 3.73 | 3.34 | 3.07 | 2.81 | 2.60 | 2.40 | 2.23 | 2.10 | 1.95 | 1.86 | 1.74 | 1.64 | 1.54 | 1.44 | 1.35 | 1.24 |

Fitted at tt: C_i 40.36 pF, PFD reset 183.8 ps, NCTL corner 0.2822 MHz, VC window −152.5 to
+150.3 mV from VREF, cold start (model with the RTL, worst of N = 12 to 20) 6.814 µs with no window
step at any N; at ss it takes 10.15 µs at N = 18, which needs one window step.

The pumps are fitted on the PFD's own pulses at errors from −2 to +2 ns. Pulses of 1 and 2 ns
deliver 0.91 (UP) and 0.71 (DN) of the integral pump's DC current at tt (0.95 and 0.80 at ss, 0.93
and 0.69 at ff, step bench at N = 12, ci-clone-9), and each cycle's charge beyond that is kept as a
table over the phase error. Near zero error the charge rises at 1.0 to 1.4 times the DC current,
so the small-signal gains depend on where the static phase error settles, and the bandwidth
spreads from 1.42 MHz (ss, N = 20) to 2.30 MHz (tt, N = 16), wider than the 1.6 to 2.5 MHz aimed
at (pending list).

## Blocks at tt

Every block but the oscillator is simulated from its schematic; the oscillator from its extracted
layout.

| Block | Bench | Figures | Run |
|---|---|---|---|
| bias | bias_start | unit current 9.99 µA, VREF 0.549 V, BIAS_OK 0.456 µs after EN (trips at 81.8 % of the settled current), 49.9 µA from the supply, NBIAS filter corner 11.0 kHz, unit noise at 1 MHz 2.53 pA/√Hz filtered and 6.11 pA/√Hz with FAST high, NBIAS step when FAST falls −0.32 mV | blocks-tt |
| osc | osc_tune | extracted layout, with I_SUM through vi's nominal gm at VREF: band 0 547.5 MHz, band 8 1187.4 MHz, band 15 1522.3 MHz; K_ico 1.894 MHz/µA and 1.782 mW at 991.7 MHz (band 5); CK loaded by div2 into divm, div16 and cgate into obuf and 100 fF | osc-tune-request |
| osc in standby | osc_park | extracted layout in the analog top level at tt, 27 °C: parked CK 0.047 % of VDD, 541 µA at band 6 (1016.5 MHz), 1.002 times the current before the release, shortest phase around a park 45.7 %, first CK rise at most 1.18 ns after STBY_N | osc-park-request-tt |
| vi | vi_iv | I0 46.3 µA, gm 126.1 µA/V, 16.6 to 76.6 µA over VREF ± 0.25 V, linearity error 1.44 %, 264 µW; lvt input pair at L = 0.35 | vi-lvt |
| cp_int | cp_int_iv | UP 43.7 µA, DN 43.4 µA at I_SUM = 400 µA (3 master units), mismatch 0.65 %, within 10 % from VC = 0.2 to 0.9 V, 0.8 pA tri-stated | pumps-tt |
| cp_prop | cp_prop_iv | UP 101.0 µA, DN 104.0 µA at I_SUM = 400 µA (7 master units), mismatch −2.9 %, on in 221 ps, net charge of a 250 ps UP and DN pulse −4.41 fC | pumps-tt |
| pumps against the ring | pump_track | over bands 0 to 15 (I_SUM 88 to 514 µA) α 0.270 to 0.244 and β·α 0.116 to 0.105 | pump-track-drawn |
| hold | hold_preset | 39.9 pF, preset from 0 V to within 10 mV of VREF in 0.358 µs with 3.8 mV offset, leakage 0.12 nA | blocks-tt |
| vcwin | vcwin_thr | thresholds +150.5 and −152.8 mV from VREF, 52 µW, 0.5 nA with EN low | blocks-tt |
| pfd | pfd_reset | with FB from div2 and divm and REF through 200 ohm: UP 197.0 ps and DN 176.8 ps at zero error, UPL and DNL thresholds 434.2 and 436.5 ps, UP held high with FB absent | loads-corners |
| div2, divm, div16 | div2_fmax, divm_fmax, div16_fmax | div2 and div16 up to 5.4 GHz (the highest tried), divm ratios 6 to 10 exactly up to 3.2 GHz in, FB duty 57.0 % at M = 7 and 49.9 % at M = 10, no MON edge with EN low | loads-corners, blocks-tt |
| cgate | cgate_glitch | at 1.2 GHz with EN stepped at 16 phases and around CK's rise: shortest GCK phase 48.8 %, no pulse escapes a park, opens after 2 CK falling edges, clears 5.3 ns after a park | blocks-tt |
| obuf | obuf_edges | into 100 fF at 1 GHz: rise 68 ps, fall 60 ps, duty 51.5 %, delay 206 ps, 0.66 mW | blocks-tt |

## The drawn oscillator

The osc cell (ring, starving devices, band DAC, master, NCTL filter, park request latch, park
latch and CK buffer) is drawn by one Magic Tcl script, `layout/osc.tcl`, which `make layout` runs
into `build/layout/osc.gds`. The sizes of every device group stand in a table at the top of the
script, and the placement is computed from them. Transistors are drawn as rows of fingers with a tap ring
each, gates joined by a poly bar on one side and the source and drain strips taken to the channel
on the other. Each channel between two rows holds one metal 2 track a net, and metal 3 trunks join
a net's tracks across channels.

| Group | Placement |
|---|---|
| band DAC | one PMOS row of three ten-finger sub-arrays (W = 28 µm, L = 1 µm a finger), bits in a binary common centroid over 15 drain slots with B0's slot in the middle, tap columns between the sub-arrays |
| PD diode and base | a six-finger array beside the DAC (PD, base, PD), so the mirror's reference and output share a gradient |
| ring | four rows (starving PMOS, inverter PMOS, inverter NMOS, starving NMOS) around one gate channel; each stage in its own column on a 6 µm pitch, drawn alike; the starved node VP or VN on the inverters' middle diffusion with metal 1 only at its channel end |
| ring nodes | each node's trunk at the same place in its stage, its gate track spanning the whole ring, so the three nodes carry alike wire |
| timing capacitors | a 2 µm MIM (cap_mim_m3_1) on each ring node in a row of its own under the ring, 1.45 µm clear of every other metal 3 |
| NCTL filter | the 50 µm xhigh-poly resistor and the 20 µm MIM left of the trunks, on their own, joined to the trunks on metal 4 |
| park request latch, park latch and CK buffer | after stage 3 in the inverter rows, each column's PMOS and NMOS on one gate |

The cell measures 20311 µm² and its extraction (capacitance only, Magic) holds 1166.2 fF of
wiring (ci-clone-16), of which the band DAC's mirror gate PD takes 196 fF and its four drain nets
190 fF; each ring node carries 16 to 23 fF beside its timing capacitor. Its own
configuration, `signoff run signoff/osc.toml`, ends in SIGNOFF PASS: zero DRC errors in Magic's
full rules and in the kit's KLayout deck, LVS matched against the schematic, and osc_band_overlap
met with 2 bands at tt and ss at −40 and 125 °C and at ff, 125 °C (3 at ff, −40 °C), with NBIAS from a 10 µA
bench unit and vi's current from a bench source over its window at each corner and temperature
(ci-clone-16). Its planted slip, the stage-3 NMOS inverter's gate drawn on X1, is caught by LVS
(ci-clone-16).

![osc layout](plots/osc_layout.png)

The figures below set the extracted oscillator against its schematic at tt, both with the same
timing capacitors, NBIAS from a 10 µA unit and vi's 68 µA into ISUM (osc_tune). The schematic
alone has none of the wire, so it runs at 1.45 to 1.63 times the drawn cell's speed.

| Figure | Schematic | Extracted layout | Run |
|---|---|---|---|
| band 0 at VREF | 890.6 MHz | 547.5 MHz | osc-tune-request |
| band 8 at VREF | 1763.9 MHz | 1187.4 MHz | osc-tune-request |
| band 15 at VREF | 2207.6 MHz | 1522.3 MHz | osc-tune-request |
| K_ico at band 8 | 2.573 MHz/µA | 1.894 MHz/µA | osc-tune-request |
| power near 1000 MHz | 1.065 mW at 1033.5 MHz (band 1) | 1.782 mW at 991.7 MHz (band 5) | osc-tune-request |
| jitter, 10 kHz to 25 MHz at 800 MHz (model) | not given: band 0 runs at 890.6 MHz, so the loop locks no band at N = 12 and 14, and the model bench refused on the schematic of before the park latch's mend | 43.92 ps at tt | model-schematic, ci-clone-9 |

## The logic's implementation

The logic, `yelring_ctrl`, goes through the kit's stock OpenROAD flow on sky130hd by one script,
`flow/run.sh` (`make flow`, and the sign-off's `flow` bench), synthesised from the SystemVerilog
through `read_slang`. Its SDC, `flow/yelring_ctrl.sdc`, sets REF at 50 MHz, PCLK at 25 MHz, and FB
and MON at 1.3 times the ring's fastest top band (band 15 at 1813.3 MHz at ff, −40 °C on the
extracted oscillator) divided by 12 and 16, 5.0 and 6.79 ns. Every clock is asynchronous to the
others, and each crossing is declared only at the first stage of its named synchroniser or Gray
count. The flow repairs and times the design at the slow (ss, 1.60 V, 100 °C) and fast (ff,
1.95 V, −40 °C) libraries with a 5 % derate on every cell and wire delay. The pump enables and
status pins, which no clock takes in, are timed against FB. prop_en gets until FB's second rising
edge after the falling edge that captures a miss, and the half reference period from REF's edges,
before the PFD acts on REF's next rise.

| Figure | Value | Row |
|---|---|---|
| cells (logic, no tap or fill) | 2033 | |
| core area | 55416 µm² at 35 % utilisation | |
| worst setup slack, slow / fast | −0.555 / +0.966 ns | flow_setup ≥ 0: **unmet** |
| worst hold slack, slow / fast | +0.192 / +0.109 ns | flow_hold ≥ 0: met |
| detailed router's violations | 0 | flow_drc = 0: met |
| antenna violations (nets and pins) | 0 | flow_antenna = 0: met |
| power, OpenROAD's report_power with its default switching activity at the SDC's clock rates | 2.73 mW slow, 3.87 mW fast, an estimate above the locked loop's | |

The figures are the flow's own, on its routed design with the derate (run flow-sdc5). The worst
setup path runs from the reference-loss detector's REF count, captured on FB's falling edge, to
hold_toggle on the next rising edge: half of the 5.0 ns FB period, which it misses by 0.555 ns
at the slow corner. That path acts only with the pumps on, when FB runs near REF's 20 ns, but the
flow times one FB clock for the search and the closed loop alike, so the row stays open. A faster
capture-to-hold encoding or a closed-loop FB clock apart from the search's would close it. The
next worst setup paths are the search's run-length learning (+0.54 ns) and MON's count
(+2.27 ns), and the tightest hold paths are the synchronisers' second stages (+0.11 ns at the fast
corner). The flow's own `make lvs` fails as installed, so no LVS of the logic is given and no row
depends on one.

## Self-test monitor accuracy

In lock CK runs at exactly N × 50 MHz, so a 256-cycle window of REF holds exactly 16·N periods of
MON, and the monitor's count can differ from 16·N only by the one edge that falls on the window's
boundary. The reading is therefore within 1/(16·N) of the true frequency, 0.52 % at N = 12 and
0.31 % at N = 20, if div16 divides exactly by 16.

The monitor bench checks both parts. Its deck drives CK at N × 50 MHz for N = 12 to 20 through a
200 ohm source with 50 ps edges and the osc's CK buffer, with CK's real loads, and measures the
transistor div16's MON period and ratio, with no runt edge at 20, 50 or 80 % of the supply. The
monitor's RTL then counts MON at that period under Icarus over its window, started at 16 phases of
MON against REF at each N. The reading is the count × F_REF / 16.

| Corner | Counts at N = 12, 14, 16, 18, 20 (least / greatest of 16 phases) | error_pct | Run |
|---|---|---|---|
| tt | 192/192, 224/224, 256/256, 288/288, 320/320 | 0 | monitor-corners |
| ss | 192/192, 224/224, 256/257, 288/288, 320/320 | 0.391 | monitor-corners |
| ff | 192/192, 224/224, 256/256, 288/288, 320/320 | 0 | monitor-corners |
| sf | 192/192, 224/224, 256/256, 288/288, 320/320 | 0 | monitor-corners |
| fs | 192/192, 224/224, 256/256, 288/288, 320/320 | 0 | monitor-corners |

The stretch row monitor_accuracy (at most 1 %) is met at every corner and N, and neither WRONG nor
STUCK rose in any of the 80 windows a corner. The one count of 257 at ss, N = 16 comes from the
deck's period measure, which resolves about 5 ps over two MON periods at its relaxed tolerance, so
the measured 19.9949 ns lets one phase see an extra edge. The figures are from the schematic.

## Jitter by source (model, extracted oscillator, ci-clone-9)

| Corner | total (ps) | master | ring | dac | vi | bias | cp_int | cp_prop |
|---|---|---|---|---|---|---|---|---|
| tt | 43.9 | 41.1 | 12.5 | 8.06 | 3.85 | 1.78 | 1.06 | 0.853 |
| ss | 32.5 | 29.7 | 8.97 | 9.11 | 2.86 | 2.26 | 0.844 | 0.76 |
| ff | 78.4 | 74.2 | 22 | 10.3 | 5.98 | 2.71 | 2.08 | 1.3 |
| sf | 56.3 | 52.9 | 16.1 | 8.78 | 4.45 | 2.24 | 1.38 | 1.01 |
| fs | 45.8 | 42.6 | 12.7 | 9.43 | 4.38 | 2.16 | 1.25 | 0.978 |

Each source's share is its jitter alone (ps RMS, 10 kHz to 25 MHz at 800 MHz, N = 16, at the band
the cold start locks); the shares add in power.

The estimate combines the ring's impulse sensitivity (charge kicks in one transient) with `.noise`
of the ISUM sources and ring devices at the cycle's bias points, shaped by the model's closed
loop. ngspice's devices are silent in transient, so this is an estimate and not a simulated random
jitter. The master chain (the NB diode and the I_SUM mirrors) dominates through its flicker noise.
On the schematic ring the figures were 37.4 to 68.1 ps (ci-clone-6); the drawn ring's wire slows
it, so each band sits lower and the cold start locks a band whose master chain carries more of the
flicker noise at ff and less at ss. The row stays open with the figures above.

## Corner crossings

Each block's shortest bench was run once outside CI at four crossings of the specification's
ranges, beside tt, ss and ff (`make crossings`, run crossings). Every block but the oscillator is
its schematic, and the oscillator is its extracted layout. osc_tune and vcwin_thr take NBIAS from a
10 µA bench unit, so they do not carry the bias cell's own spread.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ss_rc_low | ss | 1.71 V | 125 °C | low |
| ff_rc_high | ff | 1.89 V | −40 °C | high |

| Bench | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | Verdict |
|---|---|---|---|---|---|
| bias_start (BIAS_OK, unit current) | 0.587 µs, 9.08 µA | 0.417 µs, 11.19 µA | 0.499 µs, 11.97 µA | 0.425 µs, 8.48 µA | starts everywhere; the unit current leaves ±15 % of tt's 9.99 µA at both passive crossings |
| osc_tune (band 0 and 15 at VREF, run crossings-park) | 417, 1215 MHz | 579, 1683 MHz | 576, 1377 MHz | 516, 1686 MHz | every output from 600 to 1000 MHz in two adjacent bands |
| osc_park at −40 and 125 °C (CK parked, shortest phase; runs crossings-park and crossings-park2) | 0.002 %, 45.1 % | 0.028 %, 44.95 % | 0.034 %, 45.6 % at 125 °C; no figure at −40 °C | 0.019 %, 43.2 % | parks and restarts wherever it ran; at ss_rc_low, −40 °C 18 of its 30 runs stop before 0.1 ns at vcwin's tri-stated input stage (timestep too small), so the deck gives no figure there |
| park request latch: osc_tune (band 0 and 15 at VREF), osc_park at −40 and 125 °C (CK parked, shortest phase) and park_aperture at −40 and 125 °C (CLKOUT's shortest phase, the bench of before, read only at the instant), run crossings-request | 411, 1197 MHz; 0.041 and 0.278 %, 46.64 and 44.90 %; 48.23 and 46.99 % | 568, 1657 MHz; 0.082 and 0.427 %, 45.03 and 46.05 %; 44.26 and 45.97 % | not run | not run | parks, restarts and keeps CLKOUT's phases at both crossings run; extracted layout |
| park_aperture stepped past the instant (CLKOUT's shortest phase at the bands nearest 600 and 1000 MHz), run crossings-aperture | 48.24 %; 0 % at N = 20, the ring still running 3.5 periods after STBY_N | 48.04 %; 4.30 % at N = 20, 0.011 fs past the instant | not run | not run | unmet at both crossings run, as at the sign-off corners; extracted layout |
| vi_iv (linearity error) | 1.18 % | 2.45 % | 1.62 % | 1.30 % | linear everywhere with the lvt input pair (run vi-lvt); 9.43 % at ss_cold before it |
| cp_int_iv (UP/DN mismatch) | −3.4 % | 2.0 % | 1.1 % | 1.1 % | works; window top 0.835 V at ss_cold |
| cp_prop_iv (UP/DN, mismatch) | 95.8/102.8 µA, −7.0 % | 102.4/104.2 µA, −1.7 % | 100.9/103.2 µA, −2.2 % | 102.5/105.7 µA, −3.0 % | UP loses headroom above ISUM 0.83 V at ss_cold |
| hold_preset (settling) | 0.564 µs | 0.305 µs | 0.324 µs | 0.386 µs | works, inside the sequencer's 0.82 µs |
| vcwin_thr (thresholds from VREF) | +133.6/−170.7 mV | +127.4/−135.0 mV, 107 µW | +125.3/−128.1 mV | +178.2/−180.9 mV | senses everywhere; lopsided at ss_cold, crowbar current at ff_hot_low |
| pfd_reset (UP/DN reset pulse) | 260.9/229.2 ps | 192.3/172.8 ps | 256.4/226.1 ps | 155.4/141.8 ps | works; outside 150 to 250 ps as at ss and ff |
| div2_fmax, divm_fmax, div16_fmax (fmax) | 3.8, 2.2, 3.6 GHz | 6.0, 3.6, 6.0 GHz | 4.2, 2.4, 4.4 GHz | 6.0, 4.0, 5.6 GHz | exact ratios everywhere, above band 15 × 1.3 |
| cgate_glitch (shortest GCK phase) | 47.8 % | 48.6 % | 20.9 % | 48.2 % | a pulse cut short when EN's rise is bisected onto the synchroniser's critical instant at ss (34.4 %) and ss_rc_low |
| obuf_edges (rise/fall) | 81.6/64.0 ps | 70.4/68.7 ps | 82.5/78.4 ps | 56.6/44.3 ps | works |

The bands bench, with the real bias cell, holds band_overlap at the three crossings that the
sign-off's corners do not already reach with their −40 and 125 °C runs: 2 bands at ff_hot_low,
ss_rc_low and ff_rc_high at both temperatures, 3 at ff_hot_low's −40 °C, with the unit current at
8.36 to 12.12 µA (run crossings-bands). Every block keeps working at every crossing. The misses (the bias current's spread, cp_prop
and vcwin at the cold, low-supply crossing, vcwin's crowbar current hot at low supply, and cgate's
metastable first pulse at ss) are not yet mended and stand on the pending list, with their causes
in the design failures.

## Sign-off time

In the clean-clone CI run ci-clone-15 (`bash .ci/run` with an empty HOME: pytest, the oscillator's
own configuration and the whole sign-off) the whole run took 63.2 wall minutes and 287.9
CPU-minutes on an 8-core machine (`/usr/bin/time`, nothing else running). The rows took 32.1
minutes and the planted faults 30.5 minutes after them; pytest took 4.8 minutes beside them. The
command benches' own `cpu_min`:

| Bench | Runs | CPU-minutes |
|---|---|---|
| step | 3 | 62.2 (21.2, 20.3 and 21.7 wall minutes at tt, ss and ff) |
| loop | 1 | 19.2 (7.585 simulated µs, 19.5 wall minutes) |
| model | 5 | 19.0 |
| hold | 5 | 16.3 |
| selftest | 3 | 10.2 |
| power | 1 | 8.4 |

The deck benches (duty's 100 runs, bands, spur, band_step and osc_park, whose six runs take about
13 CPU-minutes, run park-after), the logic bench and the builds make up the rest. The planted
faults rerun their rows: three self-test faults at three corners, the hold capacitor slip at five,
the pump slip at five, the logic slip once, and the two model faults' replay test once each. The
step runs exceed their 20 minutes by up to 1.7 minutes, the cold start stays within its 35, and
the whole run misses the 200 CPU-minutes aimed at. On ci-clone-9's code the same run took 39.1
wall minutes and 171.9 CPU-minutes, and with other simulations on the machine beside it
(ci-clone-8) 58.8 wall minutes and 269.8 CPU-minutes: the figures depend on the machine's load.
park_aperture adds 123 ngspice runs a corner at six corners, 17.2 CPU-minutes at ss, 125 °C (run
park-aperture-draft, the same count of runs); with its earlier bench of 49 runs a corner, and with
other simulations beside it, ci-clone-16 took 75.1 wall minutes and 370.0 CPU-minutes; with 123
runs a corner ci-clone-17 took 87.4 wall minutes and 425.8 CPU-minutes, more than twice the 200
aimed at.

The monitor bench adds about 5 CPU-minutes over its five corners (46 to 93 CPU-seconds a corner,
run monitor-corners) and the flow bench 12.6 to 14.1 CPU-minutes (8 to 9 wall minutes on two
cores, runs flow-sdc5 and flow-undermake). On the machine of ci-clone-11, whose cores ran the same
decks 2.4 times slower than ci-clone-9's, each step run took 36.9 to 39.8 minutes and the cold
start 36.0 minutes, with figures equal to ci-clone-9's (lock_time 6.805 µs, settle 2.04, 2.50 and
1.58 µs, model_agreement 7.468, 10.63 and 6.026 %). Those runs exceed the 20 and 35 minutes aimed
at on such a machine. ci-clone-11 took 91.1 wall minutes and 422.2 CPU-minutes in all, the
planted faults 32.0 minutes of it, against the 200 CPU-minutes aimed at, so on this machine the
whole CI nears its 120 minutes and the sign-off time misses its aim.

## Release

`signoff run signoff/osc.toml --release` ends in `SIGNOFF PASS osc: 6 passed; not applicable:
lef, rebuilt, goals` (run osc-release), so the drawn oscillator is released. No release of the
whole IP is cut: besides the jitter row, whose three recorded attempts stand, flow_setup and the
pending list's requirements (nominal bandwidth, tuning slope at ss, the PFD's reset window, the
cold start's 7 µs aim and the crossings' misses) are open without three recorded attempts each.

## Plots

Each plot is written by `doc/plot.py` from a bench's run folder, as `make plots` and `make demo`
do; the committed ones come from ci-clone-9's run folders, and the layout's from `doc/layout_plot.py`
on `build/layout/osc.gds`.

| Plot | Source, run |
|---|---|
| `plots/tuning_corners.png`: the ring per band over the pump's window at every corner and temperature | extracted layout, bands bench, ci-clone-9 |
| `plots/phase_noise_tt.png`: phase noise by source at tt, open and closed loop | model on the extracted oscillator, model bench at tt, ci-clone-9 |
| `plots/step_tt.png`: phase error after the 1 ns step from VC 30 mV below lock, transistors and model | extracted oscillator in the whole deck, and model, step bench at tt, ci-clone-9 |
| `plots/lock_transient.png`: the whole transistor loop's cold start at tt | extracted oscillator in the whole deck, loop bench, ci-clone-9 |
| `plots/osc_layout.png`: the drawn oscillator | extracted layout, `make layout` at commit f26ed6d |

## Runs

Each run is made from the project's root after `make netlists rtl venv`, with `.venv/bin` first on
PATH.

| Run | Command |
|---|---|
| ci-clone-15 | `bash .ci/run` in a clean clone of commit 8c6a284 with an empty HOME and the locked limits beside it: pytest 261 passed, SIGNOFF PASS for osc with its layout fault caught, SIGNOFF OPEN for yelring (jitter and flow_setup pending) with 8 of 8 faults caught; 63.2 wall minutes and 287.9 CPU-minutes on 8 cores |
| ci-clone-17 | `bash .ci/run` in a clean clone of commit c0eaf82 with an empty HOME and the locked limits beside it: pytest 261 passed, SIGNOFF PASS for osc with its layout fault caught, SIGNOFF OPEN for yelring (jitter, flow_setup and park_aperture pending) with 8 of 8 faults caught; 87.4 wall minutes and 425.8 CPU-minutes on 8 cores, nothing else simulating beside it |
| ci-clone-16 | `bash .ci/run` in a clean clone of commit 10ac95f with an empty HOME (no locked limits beside it, so the lock check was not applicable): pytest 261 passed, SIGNOFF PASS for osc with its layout fault caught, SIGNOFF OPEN for yelring (jitter and flow_setup pending) with 8 of 8 faults caught; 75.1 wall minutes and 370.0 CPU-minutes on 8 cores with other simulations beside it |
| ci-clone-14 | `bash .ci/run` in a clean clone of commit b1ed1af with an empty HOME: pytest 261 passed, SIGNOFF PASS for osc, and SIGNOFF FAIL for yelring since the cold start stopped at its first time step (mended in 5b965a7); every other row as before, osc_park's three rows met, 8 of 8 faults caught; 58.5 wall minutes and 251 CPU-minutes on 8 cores |
| loop-nodeset | `signoff sim signoff/yelring.toml loop --corner tt` and `power --corner tt` at commit 5b965a7 (19.4 and 8.7 minutes) |
| park-before | `signoff sim signoff/yelring.toml osc_park --corner tt,ss,ff --at temp=-40,125 -j 6` at commit ab12ed4, the park latch of before |
| park-probe | outside signoff: the extracted oscillator of before with osc_tune's bench sources and CK's loads, STBY_N falling at two phases, at tt (bands 5 and 15), ss and ff at −40 °C (band 15) and ss and ff at 125 °C (bands 0 and 15), on edits of its netlist (the clear path at W = 2 and 4, its third device on CK at W = 1 and 2, and 20 fF more on E) |
| park-ck2 | `signoff sim signoff/yelring.toml osc_park --corner tt,ss,ff --at temp=-40,125 -j 6` with the clear path's third device and the high keeper on CK at W = 2 and the latch's other devices as before, drawn and extracted (not committed) |
| park-after | `signoff sim signoff/yelring.toml osc_park --corner tt,ss,ff --at temp=-40,125 -j 6` at commit f26ed6d |
| park-aperture | outside signoff: osc_park's deck at ff, 125 °C, band 15 on the extraction of f26ed6d's latch (16 ps steps), STBY_N's fall at 40 phases of one period, then at 100 phases of 0.13 ps over the fortieth where the park moves to the next cycle |
| osc-park-tt | `signoff sim signoff/yelring.toml osc_park --corner tt --at temp=27` at commit 2a58bf6 |
| park-request | `signoff sim signoff/yelring.toml osc_park --corner tt,ss,ff --at temp=-40,125` at commit 10ac95f, the park request latch |
| park-aperture-before | `signoff sim signoff/yelring.toml park_aperture --corner ss --at temp=125` on the cells of c6c72c1 (the park latch of before); then, outside signoff, the same deck at N = 20 only, bisected to 0.01 fs in the control loop while the fall was written through alterparam at six significant digits (0.1 ps), with largest steps of 15.7, 10, 5 and 2 ps (the 2 ps run stopped after 24 runs), with reltol 1e-4 and 1e-5, with trtol 1, with gear integration, with VC held where band 8 runs at 1000 MHz, and with STBY_N and GATE without their 200 ohm |
| park-aperture-after | `signoff sim signoff/yelring.toml park_aperture --corner tt,ss,ff --at temp=-40,125 -j 6` at commit 10ac95f |
| park-aperture-fine | `signoff sim signoff/yelring.toml park_aperture --corner ss --at temp=125` on the cells and layout of commit 9804e84 with the bench of the commit after it (edge times altered in double precision, bisection to under 0.01 fs, steps at 0.02 to 5 fs on both sides of the instant, refinement) |
| park-aperture-draft | `signoff sim signoff/yelring.toml park_aperture --corner ss --at temp=125` under `time` on the cells and layout of commit 9804e84, with a draft of the bench of the commit after it (the same 123 runs, a refinement that kept its first centre): 17.7 wall and 17.2 CPU-minutes |
| park-aperture-wave | outside signoff: park_aperture's deck on the cells and layout of commit 9804e84, at N = 20 only, with the fall 0.47 and 0.3 fs past the instant and the park latches' nodes written out |
| park-sizing | `signoff sim signoff/yelring.toml park_aperture --corner ss --at temp=125` with a draft of this bench, `signoff sim signoff/yelring.toml osc_park --corner tt,ss,ff --at temp=-40,125 -j 6` and `signoff run signoff/osc.toml`, with M60, M61 and M57 doubled and E's tracks moved off PR's, drawn and extracted (not committed) |
| park-prd | `signoff sim signoff/yelring.toml park_aperture --corner ss --at temp=125`, `signoff sim signoff/yelring.toml osc_park --corner tt,ss,ff --at temp=-40,125 -j 6` and `signoff run signoff/osc.toml`, with park-sizing's sizes and the park latch driven from PRD, drawn mid-row and extracted; `signoff run signoff/osc.toml` again with PRD's inverter at the row's end and the timing MIMs at 1.97 µm (not committed) |
| park-master, park-cke | `signoff sim signoff/yelring.toml osc_park --corner tt --at temp=-40,125 --schematic` with a master latch on CK's fall ahead of the request latch, and `signoff sim signoff/yelring.toml osc_park --corner tt,ss,ff --at temp=-40,125 -j 6` with `signoff run signoff/osc.toml` with the request latch also closed by CKE, drawn and extracted; neither committed |
| crossings-aperture | `signoff sim benches/crossings.toml park_aperture --corner ss_cold --at temp=-40` and `--corner ff_hot_low --at temp=125`, on the cells and layout of commit e752da4 |
| crossings-request | `signoff sim benches/crossings.toml osc_park osc_tune --corner ss_cold,ff_hot_low -j 4` and the same for park_aperture, at commit 3bbde39 |
| osc-tune-request, osc-park-request-tt | `signoff sim signoff/yelring.toml osc_tune --corner tt`, the same with `--schematic`, and `signoff sim signoff/yelring.toml osc_park --corner tt --at temp=27`, at commit 10ac95f |
| osc-tune-park | `signoff sim signoff/yelring.toml osc_tune --corner tt` and the same with `--schematic`, at commit f26ed6d |
| crossings-park, crossings-park2 | `signoff sim benches/crossings.toml osc_tune osc_park --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 7` at f26ed6d's cells with osc_park's 16 ps steps, and osc_park again at ss_rc_low and ff_rc_high, −40 °C, with its 15.7 ps steps (commit f26ed6d) |
| ci-clone-13 | `bash .ci/run` in a clean clone of commit 7b85e55 with an empty HOME: pytest 261 passed and SIGNOFF PASS for osc; its model bench gives jitter 31.8 (ss) to 76.4 ps (ff), bandwidth 1.407 to 2.391 MHz, peaking at most 1.266 dB (ff) and lock_time at most 10.17 µs (ss), and its bands bench least_bands 2 at every corner and temperature |
| vi-lvt | `signoff sim signoff/yelring.toml vi_iv --corner tt,ss,ff,sf,fs -j 2` and `signoff sim benches/crossings.toml vi_iv --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high -j 3` with vi's lvt input pair |
| ci-clone-11 | `bash .ci/run` in a clean clone of commit 2c16b9e with an empty HOME and the locked limits beside it; SIGNOFF PASS for osc, pytest 259 passed; the flow bench stopped at once under make's -j3 (mended in 6b83ca5), so the sign-off of yelring failed on the four flow rows; every other figure equals ci-clone-9's, and 8 of 8 faults were caught; 91.1 wall minutes and 422.2 CPU-minutes |
| flow-undermake | `signoff sim signoff/yelring.toml flow` run from a make with -j3 at commit 6b83ca5 (9.1 wall minutes, 14.1 CPU-minutes) |
| osc-release | `signoff run signoff/osc.toml --release` at commit 6b83ca5 |
| flow-sdc5 | `signoff sim signoff/yelring.toml flow` at commit 2c16b9e (8.2 wall minutes, 12.6 CPU-minutes) |
| flow-helper, flow-retimed, flow-sdc2 to flow-sdc4 | `signoff sim signoff/yelring.toml flow` on the first flow, then with the search's learning on FB's falling edge and the pump enables' SDC in turn |
| logic-refloss2 | `signoff sim signoff/yelring.toml logic` with the search's learning on FB's falling edge (commit 13dfb1f) |
| crossings-bands | `signoff sim benches/crossings.toml bands --corner ff_hot_low,ss_rc_low,ff_rc_high -j 3` (commit 4dd9ce2) |
| crossings | `make crossings`: `signoff sim benches/crossings.toml` on the thirteen block benches at ss_cold, ff_hot_low, ss_rc_low, ff_rc_high, tt, ss and ff with `-j 3` (commit 496734b's cells, 82 wall minutes, 3.8 CPU-hours) |
| monitor-corners | `signoff sim signoff/yelring.toml monitor --corner C` at tt, ss and ff one at a time, and at sf and fs with `-j 2` (commit 496734b) |
| power-blocks | `signoff sim signoff/yelring.toml power --corner tt` with each block's supply through its own ammeter (commit 496734b) |
| ci-clone-9 | `bash .ci/run` in a clean clone of commit 9cab439 with an empty HOME and the locked limits beside it (make test: pytest, `signoff run signoff/osc.toml` and `signoff run signoff/yelring.toml`), ending in SIGNOFF PASS for osc with its fault caught and SIGNOFF OPEN for yelring with 8 of 8 faults caught; nothing else ran on the machine |
| ci-clone-8 | as ci-clone-9 on commit 2477492, with other runs on the machine beside it; its figures are those of ci-clone-9 but for ref_spur, whose lock search stopped at ff (mended in spur-fix) |
| spur-fix | `signoff sim signoff/yelring.toml spur --corner tt,ss,ff,sf,fs -j 5` with the lock search that walks its bracket out (commit 9cab439) |
| spur-fix2 | `signoff sim signoff/yelring.toml spur --corner ss,sf,fs -j 3` with the false-position search in a fixed ±20 ps bracket (commit 8f54d19) |
| spur-fault | `signoff sim signoff/yelring.toml spur --corner tt,ss -j 2` in a copy of the project with the integral pump's DN doubled (tests/faults/cp_int_dn_doubled.patch) |
| signoff-drawn | `signoff run signoff/yelring.toml` on the first tree with the extracted oscillator in every row; its tt step run is the replay case |
| osc-tune | `signoff sim signoff/yelring.toml osc_tune --corner tt` on the extracted oscillator, and the same with the osc cell's layout key removed for the schematic |
| pump-track-drawn | `signoff sim signoff/yelring.toml pump_track --corner tt` on the extracted oscillator |
| model-schematic | `signoff sim signoff/yelring.toml model --corner tt` with the osc cell's layout key removed |
| ci-clone-6 | `bash .ci/run` in a clean clone of commit ea3266c with an empty HOME (make test: pytest beside `signoff run`), ending in SIGNOFF OPEN with 8 of 8 faults caught |
| ci-clone-5 | `bash .ci/run` in a clean clone of commit 34456dd with an empty HOME, ending in SIGNOFF OPEN with 8 of 8 faults caught; its figures are those of ci-clone-6, and it took 54.8 wall minutes and 241.8 CPU-minutes before the fit's vcwin and pulse runs were cut |
| loads-corners | `signoff sim signoff/yelring.toml BENCH --corner tt,ss,ff,sf,fs -j 3` for pfd_reset, bands and duty, and at tt for osc_tune, spur, band_step and pump_track and the model bench, on a clean clone of 53cc4f2 (before) and on commits 90e9b43 to 2b81c46 (after the benches' real edges and loads) |
| pumps-tt | `signoff sim signoff/yelring.toml cp_int_iv cp_prop_iv pump_track --corner tt` at commit 34456dd |
| logic-refgap | `signoff sim signoff/yelring.toml logic` at commit 20eca30, and outside the sign-off 384 runs of the cocotb bench with REF gaps of 20 to 300 ns at N = 20 (not committed) |
| step-offset-10 | outside signoff: `python3 benches/pll.py step --corner tt` at commit 088b068, with VC 10 mV below the lock point and CK's lumped 30 fF still in the fit's decks |
| step-corners-5 | `signoff sim signoff/yelring.toml step --corner tt,ss,ff -j 3` with VC 30 mV below the lock point and the benches' real edges and loads, the pulse fit's cases from −0.2 to +0.4 ns (commits 09f3ec6 and 2ebe4a6) |
| step-corners-6 | as step-corners-5 with pulse cases up to ±2 ns and one straight line fitted over them (commit af2c26d) |
| step-corners-7 | as step-corners-5 with the pulse fit of long-pulse gains and a table of the charge left (commit 9089887); its tt run is the replay case |
| pulse-long | outside signoff: `blocks.pump_pulses` at step-corners-5's lock points at tt, ss and ff, with cases at 0, ±20 ps, 0.1, 0.4, −0.2, ±1 and ±2 ns, and with the cases the fit now takes; the replays refit both pumps from them against step-corners-5's transistor runs |
| pulse-dense | outside signoff: `blocks.pump_pulses` at the same lock points with cases at ±10, ±30, ±60, ±100 and ±150 ps |
| ring-plateaus | outside signoff: `blocks.ring` at tt, band 1, with plateaus at VREF, +3.54 µA, the step's start VC, −5.39 µA, VREF again, −32.5 µA and −2.70 µA |
| model-tt-search | `signoff sim signoff/yelring.toml model --corner tt` at commit 088b068 with the logic of 1c3486a: the model's own search refused at N = 18 |
| model-tt-oldfit | `signoff sim signoff/yelring.toml model --corner tt` at commit 210ac53, with the pulse fit of before |
| model-corners-table | `signoff sim signoff/yelring.toml model --corner tt,ss,ff,sf,fs -j 3` at commit 9089887's fit |
| pump-scale | outside signoff: `model.fit.fit` at five corners at commit 9089887, with α and β·α scaled in the fitted tables (6/7 and 1, 6/7 and 2/3, 6/7 and 0.85, 0.8 and 0.8) and the bandwidth and peaking at the cold start's bands of model-corners-table |
| cold-tt-refgap | `signoff sim signoff/yelring.toml loop --corner tt` with the logic of 20eca30 and the stronger pumps and real edges (7.125 µs, as in ci-clone-6) |
| signoff-run | `signoff run signoff/yelring.toml` at commit 9d5eef0, with the power bench's window fixed after it (report in `build/signoff/yelring/report.json`) |
| step-tt-4us | `signoff sim signoff/yelring.toml step --corner tt` with the step run over 4 µs, before its span was cut to 2 µs |
| ci-clone-4 | `bash .ci/run` in a clean clone of commit b9c3275 with an empty HOME, ending in SIGNOFF OPEN with 7 of 7 faults caught |
| ci-clone-3 | `bash .ci/run` in a clean clone of commit f0ead57 with an empty HOME (make test: pytest beside `signoff run`), ending in SIGNOFF OPEN with 7 of 7 faults caught |
| ci-clone-2 | `bash .ci/run` in a clean clone of commit c4d1154 with an empty HOME, ending in SIGNOFF OPEN with 7 of 7 faults caught |
| ci-clone | `bash .ci/run` in a clean clone of commit e37d633 with an empty HOME (make test: pytest beside `signoff run`), ending in SIGNOFF OPEN |
| blocks-tt | `signoff sim signoff/yelring.toml BENCH --corner tt` for every block bench, last run on commit fd84de2's cells with the figures of the table above |
| power-tt | `signoff sim signoff/yelring.toml power --corner tt` (the power bench as committed; in signoff-run it stopped on its window's end, since fixed) |
| loop-tt-before-xtrtol | `signoff sim signoff/yelring.toml loop --corner tt` before the loop deck set xtrtol=7 |
| logic | `signoff sim signoff/yelring.toml logic` |
| faults-only | `signoff run signoff/yelring.toml --only faults` on the tree committed as 7551cd2. The model fault's item passed (clean copy 2 tests passed, patched copy failed with its message); the other six faults' rows failed on their patches, but their clean baseline of the rows did not finish within its 60 minutes under the machine's load, so those items ended in error there (they were caught in signoff-run) |
| fit-steps | outside signoff: model/fit.py's `fit` at tt with the ring and PFD runs' largest steps at 15 and 5 ps against 20 and 10 ps |
| jitter-probe | outside signoff: model/noise.py's `measure` on netlist variants of osc at one corner and band near 800 MHz, shaped by an assumed second-order loop of 2 MHz and ζ = 1.0 |
| tmax-D | outside signoff: the step bench at tt (`signoff sim signoff/yelring.toml step --corner tt`) and the loop deck's first 2.6 µs (`python3 benches/pll.py loop --tstop 2.6e-6`), each in a copy of the project with the whole deck's largest step a ring cycle over D (17, 23, 31, 37, 47, 61 and 79) |
| trtol-1 | outside signoff: the step bench at tt and ff in copies of the project with `trtol=1` in the whole deck's options |
| offset-loop | outside signoff: ngspice on copies of signoff-run's tt step deck, started near lock (VC 32.5 mV below VREF, FB's first edge 57 to 75 ps after REF's) for 0.45 µs, with the largest step at 35.5, 8.9 and 5 ps |
| offset-pulses | outside signoff: the pulse bench (`blocks.pump_pulses`) on signoff-run's netlists and models at N = 12 with phase errors of −200, −40, −20, 0, +10, +20, +40 and +100 ps, at tt, ss and ff as committed, and at tt with the hold cell in place of VC's source and with a 35.5 ps step and no breakpoints |
| offset-replay | outside signoff: both pumps refitted by `blocks.pulse_fit` from offset-pulses' cases at 0, ±20, +100 and −200 ps and signoff-run's +400 ps case, and the model run by `whole.model_step` against the transistor steps of signoff-run and step-fine |
| step-fine | outside signoff: the step bench (`whole.run_step`) at tt and ff on signoff-run's netlists and models, with the deck's largest step cut to a quarter (8.9 ps at N = 12) |
| step-corners | `signoff sim signoff/yelring.toml step --corner tt,ss,ff -j 3` with the step run over 4 µs and a ring cycle over 94 (commit 68f5119's bench); its tt run is the model fault's replay case |
| step-converge | outside signoff: the step bench at tt over 2 µs (`whole.run_step`) with the whole deck's largest step a ring cycle over 70, 94, 188 and 376 |
| cold-tt-base | outside signoff: `python3 benches/pll.py loop --out DIR` at tt on ci-clone-3's machine, three other runs beside it |
| cold-tt-bypass | as cold-tt-base with `bypass=1` added to the loop deck's options |
| step-4us-bypass | outside signoff: the step bench at tt over 4 µs (ring cycle over 47), with and without `bypass=1` in the whole deck's options |
| prof-blocks | outside signoff: the loop deck's first 2.4 µs at tt with `rusage all`, all transistors, and with div16, cgate and obuf, pfd, divm and div2, the six static analog cells, or osc as stand-ins |
| bias-hold-corners | `signoff sim signoff/yelring.toml bias_start hold_preset --corner tt,ss,ff -j 3` |
| slope-base | `signoff sim signoff/yelring.toml bands --corner C` at the five corners on the committed cells |
| slope-v1 to slope-v3h | `signoff sim VARIANT.toml BENCH --corner C` (bands, pump_track, band_step, model) on copies of the configuration whose vi cell is a band-boosted variant |
| slope-landed | bands at five corners and pump_track, model, band_step and spur at tt, ss and ff, from `signoff/yelring.toml` with slope-v3h's vi put in `cells/vi` for the run and taken out after |
| slope-whole | `signoff sim signoff/yelring.toml step --corner tt,ss,ff -j 3` and `signoff sim signoff/yelring.toml loop --corner tt` with slope-v3h's vi, four to eight runs on the machine at once |
