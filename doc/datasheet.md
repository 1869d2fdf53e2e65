# yelring datasheet

yelring is an integer-N, dual-path ring PLL on SKY130 that multiplies a 50 MHz reference to 600 to
1000 MHz in 100 MHz steps (N = 2·M = 12 to 20) for the fabric clock of a network-on-chip switch. A
three-stage current-starved ring runs from a diode master at the summing node ISUM, in sixteen
bands set by a 4-bit current DAC. The proportional pump injects its current straight into ISUM, so
the loop's zero comes from the ring's own current rather than from a resistor, and the integral
pump charges a 40 pF MIM hold capacitor whose voltage VC reaches ISUM through a degenerated V-to-I
converter. Both pumps mirror NCTL, the master's filtered gate, so their currents and the ring's
gain scale together across bands and corners. A self-biased bias cell gives NBIAS and VREF, the
middle of VC's window. The logic searches the band at start-up, closes the loop, watches lock and
the reference, gates the output glitch-free, and runs a frequency self-test that counts CK/16 over
256 reference cycles.

Every figure below names its run (the table of runs is at the end) and its source: the
**schematic** (xschem netlists of kit devices, each ring node with an explicit wire-load
capacitor), the **model** (the loop model of `model/`, fitted at each corner from block
simulations in the same run), or the logic alone. No block is drawn yet, so no figure comes from
an extracted layout. The corners are the sign-off's: tt (1.8 V, 27 °C), ss (1.71 V, 125 °C,
resistors and capacitors high), ff (1.89 V, −40 °C, low), sf and fs (1.8 V, 27 °C). band_overlap
runs each corner at −40 and 125 °C, and hold_drift at 125 °C.

## Results against the specification

| Row | Limit | Worst figure | All corners | Source | Run |
|---|---|---|---|---|---|
| band_overlap: bands holding each output over the pump's window | ≥ 2 | 2 (tt, ss, sf and fs at 125 °C; ss and ff at −40 °C; ff at 125 °C) | 3 at tt, sf and fs, −40 °C; band 15 at VREF 1274 MHz at ss, −40 °C, the slowest | schematic | ci-clone-3 (band 15: signoff-run) |
| lock_time: reset release to LOCK, N = 12, 16 and 20, worst | ≤ 20 µs at ss | 7.83 µs | tt 7.69, ff 6.95, sf 7.07, fs 7.69 µs | model, with the logic's RTL | ci-clone-3 |
| bandwidth_low: least bandwidth over N = 12 to 20 | ≥ 1 MHz | 1.151 MHz (ss) | 1.151 to 1.380 MHz | model | ci-clone-3 |
| bandwidth_high: greatest bandwidth over N = 12 to 20 | ≤ 5 MHz | 1.579 MHz (fs) | 1.478 to 1.579 MHz | model | ci-clone-3 |
| peaking | ≤ 1.5 dB | 1.232 dB (ff) | 0.873 to 1.232 dB | model | ci-clone-3 |
| jitter: 10 kHz to 25 MHz at 800 MHz | ≤ 15 ps | **81.6 ps (ff), unmet** | 54.4 to 81.6 ps | model (estimate from ISF and .noise) | ci-clone-3 |
| ref_spur | ≤ −35 dBc | −46.2 dBc (ff) | −58.2 to −46.2 dBc | schematic (PFD, pumps), ring gain measured | ci-clone-3 |
| power: whole deck at N = 20, locked, CLKOUT into 100 fF | ≤ 10 mW at tt | 2.711 mW | CLKOUT 1000 MHz, band 5, phase error within 119 ps over the window of 12 reference cycles | schematic, whole deck | ci-clone-3 |
| hold_drift: over 20 µs after both pumps are tri-stated, 125 °C | ≤ 2 % | 0.075 % (fs) | 0.031 to 0.075 %; the step at the instant of the hold −0.47 to −0.97 % | model, leakage from the schematic | ci-clone-3 |
| duty: least phase against the nominal period, 20 mismatch samples a corner | ≥ 40 % | 44.3 % (sf) | 44.3 to 49.7 % over 100 runs, with a reset while running in each | schematic | ci-clone-3 |
| loop_lock: 1 ns phase step settled within 0.1 ns of its final error (step bench, 4 µs) | ≤ 20 µs | 0.78 µs (tt) | ss 0.34, ff 0.42 µs | schematic, whole deck | ci-clone-3 |
| loop_lock_typical: cold start, N = 12 | ≤ 20 µs at tt | 6.73 µs | LOCK held for a window after, CLKOUT 600.0 MHz, no CLKOUT edge before LOCK, widest pulses before LOCK UP 187 ps and DN 269 ps | schematic, whole deck with the logic | ci-clone-3 |
| model_agreement: RMS difference over the 4 µs after the step, against the transistors' own RMS | ≤ 20 % | 9.64 % (ss) | tt 8.88 %, ff 9.59 %; final errors −17.6, +49.9 and −62.5 ps on transistors against −15.8, +60.5 and −47.1 ps in the model | model and schematic | ci-clone-3 |
| selftest_clean: self-test flags at N = 16 | = 0 | 0 | 0 at tt, ss and ff | model with the logic's RTL | ci-clone-3 |
| logic_tests | = 0 failed | 0 of 43 cocotb cases | | logic alone | ci-clone-3 |
| reference_loss | ≤ 4 periods | 3.403 periods | 150 stop cases over N = 12 to 20 and five corners' α | logic alone | ci-clone-3 |
| no_band | ≤ 20 µs | 6.181 µs | | logic alone | ci-clone-3 |
| flow_setup, flow_hold, flow_drc, flow_antenna | | not built | | | |
| band_step_settle (the project's own row) | ≤ 40 ns | 33.1 ns (ss) | tt 28.4, ff 23.9 ns | schematic | ci-clone-3 |
| jitter_stretch (stretch) | ≤ 12 ps | 81.6 ps (ff), unmet | | model | ci-clone-3 |
| monitor_accuracy (stretch) | ≤ 1 % | not measured: the monitor bench is not built | | | |
| hold_step (stretch, no limit) | | −0.97 % (ff) | −0.47 to −0.97 % | model | ci-clone-3 |

Planted faults, each a patch applied to a copy of the project by the sign-off: a stuck oscillator,
a dead reference and a wrong band (each must raise a self-test flag, selftest_clean), the hold
capacitor's multiplier losing a digit (peaking), the integral pump's DN source doubled (ref_spur)
and the reference-loss detector's one-bit toggle (logic_tests). The seventh, alpha about doubled in
the model's proportional pump, is caught by replaying the recorded transistor step at tt against
the model (`tests/test_step_case.py` on `tests/cases/step_tt.json`, written from step-corners'
run at tt): the clean model stays at 8.88 %, within the 20 % of model_agreement, and the slip
gives 119.6 % (a patched copy outside signoff). The sign-off's own rerun of model_agreement would
run the three step corners one after another. All seven were caught in ci-clone-3.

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
| FAIL | out | sticky on BIAS_FAIL, NO_BAND or LOCK_FAIL |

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
| FAST off, ring and dividers released at band 8 | 4 cycles | ring restart and the count's synchroniser |
| binary band search, MSB first: each trial band settles 4 cycles and is counted over 16 (the last over 64) | 3 × (4 + 16) + (4 + 64) cycles | band-step settling (row band_step_settle) |
| final band applied with the loop open and VC preset | 8 cycles | the trial wait, twice |
| PRESET off, both pumps and vcwin on | 90 cycles, or 30 when VC has held past an edge of VREF ± 0.15 V for 16 cycles | three time constants of the loop's 0.6 µs slow pole |
| VC outside the window: one band step, preset, settle again | at most 4 steps; past band 0 or 15: NO_BAND | |
| two good 16-cycle windows: LOCK | 16 windows without: LOCK_FAIL | |

A window is good when FB counts 16 ± 1 against REF, no UP or DN pulse outlives its own delayed
copy (the PFD's reset path plus about 0.25 ns, caught in UPL and DNL and cleared every window),
and, before the first lock, VC lies inside VREF ± 0.15 V. After the first lock VC outside the
window sets WRONG_BAND and leaves LOCK and the gate alone. LOCK drops on a count error, on two
windows in a row with a wide pulse, or on a reference loss. CLKOUT runs only while GATE_EN and
LOCK are set.

## Reference loss, hold and standby

The reference-loss detector samples a three-bit Gray count of REF edges on FB's falling edge,
armed while the pumps are on. The first sample with no new REF edge tri-states cp_prop, the second
tri-states cp_int and raises LOR, at worst 3.403 reference periods after the last edge (limit 4,
logic alone, ci-clone-3). The output then runs on in hold: VC keeps its charge, and the frequency
drifts by at most 0.075 % over 20 µs at 125 °C (model, ci-clone-3). After 16 good reference
cycles with the reference back the gate closes, the search runs again and the gate reopens with
the new LOCK; LOR stays set until it is cleared. Two holds with no lock between them end in
LOCK_FAIL.

STBY_N low or GATE_EN low closes the gate with no REF edge needed, and STBY_N also parks the ring
with CK low. Standby drops LOCK and tri-states both pumps at once, and the restart runs from the
VC preset, so the gate reopens only with a new LOCK. A reset drives the gate low and parks the
ring together, and cgate clears its flip-flops once CK has been low longer than any running low
phase, so no short pulse escapes at the restart.

## Loop at tt (model, ci-clone-3)

| N | band | VC − VREF (mV) | K_ico (MHz/µA) | ζ | zero (MHz) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|
| 12 | 1 | -34.29 | 4.297 | 1.238 | 0.1965 | 1.513 | 0.9185 |
| 14 | 2 | -68.76 | 3.927 | 1.205 | 0.1962 | 1.436 | 0.9532 |
| 16 | 2 | 145.4 | 3.676 | 1.222 | 0.1843 | 1.387 | 0.9458 |
| 18 | 3 | 144.0 | 3.394 | 1.194 | 0.1845 | 1.334 | 0.977 |
| 20 | 5 | -72.68 | 3.132 | 1.133 | 0.1962 | 1.290 | 1.04 |

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| f at VREF (MHz) | 490 | 618 | 734 | 839 | 937 | 1028 | 1114 | 1194 | 1269 | 1341 | 1408 | 1471 | 1531 | 1586 | 1639 | 1688 |
| K_ico (MHz/µA) | 5.4 | 4.25 | 3.84 | 3.52 | 3.29 | 3.03 | 2.84 | 2.71 | 2.55 | 2.4 | 2.25 | 2.14 | 1.98 | 1.84 | 1.77 | 1.66 |

Fitted at tt: C_i 40.36 pF, PFD reset 184.1 ps, NCTL corner 0.351 MHz, cold start (model with the
RTL, N = 12, 16 and 20, worst) 7.694 µs.

## Blocks at tt (schematic, run blocks-tt)

| Block | Bench | Figures |
|---|---|---|
| bias | bias_start | unit current 9.99 µA, VREF 0.549 V, BIAS_OK 0.456 µs after EN (trips at 81.8 % of the settled current), 49.9 µA from the supply, NBIAS filter corner 11.0 kHz, unit noise at 1 MHz 2.53 pA/√Hz filtered and 6.11 pA/√Hz with FAST high, NBIAS step when FAST falls −0.32 mV |
| osc | osc_tune | with I_SUM through vi's nominal gm at VREF − 0.25, VREF and VREF + 0.25 V: band 0 424 / 573 / 705 MHz, band 8 1239 / 1320 / 1396 MHz, band 15 1671 / 1723 / 1772 MHz; I_SUM 108 µA (band 0) to 545 µA (band 15); K_ico 2.45 MHz/µA and 1.39 mW at 998 MHz (band 4); NCTL corner 0.52 MHz; parked CK 4 µV, 410 µA parked, shortest phase through a park and restart 46.5 %, restart 586 ps after STBY_N |
| vi | vi_iv | I0 48.4 µA, gm 126.6 µA/V, 18.3 to 78.1 µA over VREF ± 0.25 V, linearity error 1.3 %, 263 µW |
| cp_int | cp_int_iv | UP 29.1 µA, DN 28.9 µA at I_SUM = 400 µA, mismatch 0.64 %, within 10 % from VC = 0.2 to 0.9 V, 0.7 pA tri-stated |
| cp_prop | cp_prop_iv | UP 72.2 µA, DN 74.4 µA at I_SUM = 400 µA, mismatch −2.9 %, on in 195 ps, net charge of a 250 ps UP and DN pulse −2.74 fC |
| pumps against the ring | pump_track | over bands 0 to 15 (I_SUM 93 to 532 µA) α 0.192 to 0.174 and β·α 0.077 to 0.070 |
| hold | hold_preset | 39.9 pF, preset from 0 V to within 10 mV of VREF in 0.358 µs with 3.8 mV offset, leakage 0.12 nA |
| vcwin | vcwin_thr | thresholds +150.5 and −152.8 mV from VREF, 52 µW, 0.5 nA with EN low |
| pfd | pfd_reset | reset delay 191 ps (UP and DN), UP 1193 ps for a 1 ns REF lead, UPL and DNL threshold 435 ps (244 ps over the reset), UP held high with FB absent |
| div2, divm, div16 | div2_fmax, divm_fmax, div16_fmax | div2 up to 4.8 GHz, div16 up to 5 GHz (the highest tried), divm ratios 6 to 10 exactly up to 3.2 GHz in, FB duty 57.0 % at M = 7 and 49.9 % at M = 10, no MON edge with EN low |
| cgate | cgate_glitch | at 1.2 GHz with EN stepped at 16 phases and around CK's rise: shortest GCK phase 48.8 %, no pulse escapes a park, opens after 2 CK falling edges, clears 5.3 ns after a park |
| obuf | obuf_edges | into 100 fF at 1 GHz: rise 68 ps, fall 60 ps, duty 51.5 %, delay 206 ps, 0.66 mW |

## Jitter by source (model, ci-clone-3)

| Corner | total (ps) | master | ring | dac | vi | bias | cp_int | cp_prop |
|---|---|---|---|---|---|---|---|---|
| tt | 67.4 | 63.9 | 17.6 | 9.8 | 6.9 | 3.02 | 1.66 | 1.19 |
| ss | 54.4 | 50.4 | 15.8 | 10.9 | 5.77 | 3.40 | 1.27 | 1.04 |
| ff | 81.6 | 76.9 | 23.3 | 11.5 | 7.09 | 3.18 | 2.21 | 1.37 |
| sf | 71.7 | 67.8 | 19.0 | 11.8 | 5.73 | 3.21 | 1.70 | 1.17 |
| fs | 61.3 | 57.9 | 15.8 | 10.1 | 6.90 | 2.99 | 1.67 | 1.20 |

Each source's share is its jitter alone (ps RMS, 10 kHz to 25 MHz at 800 MHz, N = 16); the shares
add in power.

The estimate combines the ring's impulse sensitivity (charge kicks in one transient) with `.noise`
of the ISUM sources and ring devices at the cycle's bias points, shaped by the model's closed
loop. ngspice's devices are silent in transient, so this is an estimate and not a simulated random
jitter. The master chain (the NB diode and the I_SUM mirrors) dominates through its flicker noise;
the row stays open with the figures above.

## Sign-off time

In the clean-clone CI run ci-clone-3 (`bash .ci/run` with an empty HOME, pytest beside the
sign-off) the rows took 26.7 minutes and the planted faults 10.4 minutes after them on its own
8-core machine, 37.8 wall minutes in all, and the whole run took 164.6 CPU-minutes
(`/usr/bin/time`). The command benches' own `cpu_min`:

| Bench | Runs | CPU-minutes |
|---|---|---|
| step | 3 | 59.7 (19.2 to 21.0 a run; 19.5, 19.8 and 21.2 wall minutes) |
| loop | 1 | 19.2 (7.19 simulated µs, 19.5 wall minutes) |
| model | 5 | 10.7 |
| power | 1 | 6.4 |
| hold | 5 | 7.1 |
| selftest | 3 | 4.1 |

pytest took 7.9 minutes. The deck benches (duty's 100 runs, bands, spur, band_step) and the
faults make up the rest. The planted faults rerun their rows: three self-test faults at three
corners, the hold capacitor slip at five, the pump slip at five, the logic slip once, and the
model fault's replay test once.

The figures depend on the machine. The same cold start deck ran at 5.7 minutes a simulated µs in
the earlier machine's runs (43.9 wall minutes and 257 CPU-minutes for CI in ci-clone-2) and at
2.7 in ci-clone-3. The step runs now cover the row's 4 µs at a ring cycle over 94, about four
times the work of the earlier 2 µs at 47, and the ff run took 21.2 wall minutes against the 20
allowed to a step run, which stands on the pending list. A second clean-clone run, ci-clone-4
(commit b9c3275, which changes comments and documents only), gave the same figures in 30.6
wall minutes and 144.9 CPU-minutes, with step runs of 16.1 to 17.3 and a cold start of 16.2
wall minutes.

## Plots

| Plot | Source, run |
|---|---|
| `plots/tuning_corners.png`: the ring per band over the pump's window at every corner and temperature | schematic, `make plots` (bands bench) |
| `plots/phase_noise_tt.png`: phase noise by source at tt, open and closed loop | model, doc/plot.py on ci-clone-2's model run at tt (as `make plots` does); ci-clone-3 gives the same figures |
| `plots/step_tt.png`: phase error after the 1 ns step, transistors and model | schematic and model, doc/plot.py on ci-clone-3's step run at tt (as `make plots` does) |
| `plots/lock_transient.png`: the whole transistor loop's cold start at tt | schematic, `make demo` (loop bench) |

## Runs

Each run is made from the project's root after `make netlists rtl venv`, with `.venv/bin` first on
PATH.

| Run | Command |
|---|---|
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
