# yelring datasheet (first cut)

A 600 to 1000 MHz integer-N dual-path ring PLL on SKY130 for a network-on-chip switch fabric, with
a 50 MHz reference, N = 12 to 20 in steps of 2, and a built-in frequency self-test (the self-test
monitor is not built yet). This first cut has every block in transistors at the typical corner; no
block is drawn and the loop model is not built, so **every figure below comes from the schematic**
(kit devices, explicit wire-load capacitors on the ring), at tt (1.8 V, 27 °C) unless it says
otherwise. Each figure names the run that made it:

| Run | Command (from the project's root, after `make netlists rtl`) |
|---|---|
| blocks | `signoff sim signoff/yelring.toml BENCH --corner tt` for the bench named in the table |
| loop | `signoff sim signoff/yelring.toml loop --corner tt` (whole transistor deck, N = 12) |
| loop-ss, loop-ff | `signoff sim signoff/yelring.toml loop --corner ss,ff` |
| power | `python3 benches/pll.py power --out build/pwr_tt` (the `power` bench's script outside signoff, the kit's tt models) |
| logic | `signoff sim signoff/yelring.toml logic` (cocotb bench of the logic under Icarus) |
| beh | `make beh` (behavioural loop: every analog block a stand-in, the real logic) |

## Pins

| Pin | Dir | What |
|---|---|---|
| VDD, VSS | supply | 1.8 V ± 5 % |
| REF | in | 50 MHz reference |
| RST_N | in | active-low reset; release starts the sequence |
| STBY_N | in | active-low standby: closes the output gate and parks the ring without a REF edge |
| GATE_EN, M3..M0, BOVR_EN, BO3..BO0 | in | register-side inputs (gate enable, M = 6..10, band override), driven by the register block in a later issue |
| CLKOUT | out | gated output, 100 fF load |
| LOCK, LOR, FAIL | out | lock; loss of reference (sticky); failure (sticky: bias, no band, lock time-out) |
| MON | out | CK / 16 for the self-test monitor (off: the monitor is not built) |

## Against the specification

| Row | Limit | Figure | Source, run |
|---|---|---|---|
| loop_lock (tt) | ≤ 20 µs | **5.265 µs** from reset release to LOCK, N = 12, band search included | schematic, loop |
| loop_lock (ss, ff) | ≤ 20 µs | ss **10.99 µs** (band 5, VC − VREF = −0.119 V at LOCK), ff **5.345 µs** (band 0, −0.034 V), logic before FAST was held to ring release | schematic, loop-ss, loop-ff |
| power (tt, N = 20) | ≤ 10 mW | **2.894 mW** once LOCK is up (lock 5.57 µs after reset release at band 11, CLKOUT 999.9 MHz), logic before FAST was held to ring release | schematic, power |
| logic_tests | 0 failed | **0** of 24 cocotb cases failed | logic |
| reference_loss | ≤ 4 periods | **3.547** periods (worst of 18 stop phases at N = 12, 16, 20; ring slowing by α = 0.35 while cp_prop is on) | logic |
| no_band | ≤ 20 µs | **5.171 µs** from reset release to NO_BAND | logic |
| band_overlap, lock_time (model), bandwidth, peaking, jitter, ref_spur, hold_drift, duty, model_agreement, selftest_clean, flow rows, monitor_accuracy | | not measured: their benches are not built (pending list) | |

## The whole loop at tt (schematic, run loop)

| Figure | Value |
|---|---|
| lock time, reset release to LOCK (N = 12) | 5.265 µs (the sequencer's timers set it; the behavioural loop gives 5.185 µs, run beh) |
| VC − VREF when the ring is released for the first search window (R1) | 3.3 mV |
| chosen band (N = 12) | 2 |
| VC − VREF at LOCK (R3: inside ± 0.15 V) | +23 mV |
| CLKOUT edges before LOCK (R5) | 0 |
| CLKOUT frequency, 50 to 300 ns after LOCK | 600.36 MHz |
| MOSFET instances in the deck (R15) | 343 (1031 counting each `mult`) |
| simulation time | 29.3 min for 5.67 µs simulated: 5.2 min per µs, on a machine shared with two other runs |

The lock transient is in `plots/lock_transient.png` (made by `make demo`).

## Blocks at tt (schematic, run blocks)

| Block | Bench | Figures |
|---|---|---|
| bias | bias_start | unit current 9.99 µA; VREF 0.549 V; BIAS_OK 0.456 µs after EN (trips at 81.8 % of the settled current); 49.9 µA supply (90 µW); NBIAS filter corner 11.0 kHz; unit drain-current noise at 1 MHz 2.53 pA/√Hz filtered, 6.11 pA/√Hz with FAST = 1 (R8); NBIAS step when FAST falls −0.32 mV |
| bias over temperature (R9) | bias_start with `--at temp=-40,27,125` | unit current 9.97 / 9.99 / 9.86 µA; VREF 0.533 / 0.549 / 0.574 V |
| osc | osc_tune | band 0: 421 / 520 / 609 MHz, band 15: 1128 / 1174 / 1217 MHz (VC at VREF − 0.25, VREF, VREF + 0.25 V through vi's nominal gm); every band overlaps its neighbours (`plots/osc_tuning_tt.png`); K_ico 2.00 MHz/µA at band 8; I_SUM 135 µA (band 0) to 448 µA (band 15); 1.56 mW at 1005 MHz (band 10); NCTL corner 0.52 MHz; parked CK 4 µV, shortest phase through park and restart at 10 phases 45.2 % (R4); 391 µA parked; restart 549 ps after STBY_N |
| vi | vi_iv | I0 48.4 µA; gm 126.6 µA/V; 18.3 to 78.1 µA over VREF ± 0.25 V, linearity error 1.3 %; 263 µW |
| cp_int | cp_int_iv | UP 29.1 µA, DN 28.9 µA at I_SUM = 400 µA (β·α = 0.073), mismatch 0.64 %; both within 10 % from VC = 0.2 to 0.9 V (the sweep's ends); 0.7 pA tri-stated |
| cp_prop | cp_prop_iv | UP 72.2 µA, DN 74.4 µA at I_SUM = 400 µA (α = 0.18), mismatch −2.9 %; on in 195 ps; net charge of a 250 ps UP-and-DN pulse −2.74 fC |
| pumps against the ring (R10) | pump_track | over bands 0 to 15 (I_SUM 138 to 454 µA): α 0.189 to 0.176, β·α 0.076 to 0.071, spread 7.3 % each |
| hold | hold_preset | 39.9 pF; preset to within 10 mV of VREF in 0.358 µs from 0 V, 3.8 mV offset; leakage 0.12 nA |
| vcwin | vcwin_thr | thresholds +150.5 mV and −152.8 mV from VREF (hysteresis < 0.1 mV); 52 µW; 0.5 nA with EN = 0 |
| pfd | pfd_reset | reset delay 192 ps (UP and DN); UP 1193 ps for a 1 ns REF lead; UP held high with FB absent |
| div2 | div2_fmax | divides up to 5.6 GHz (the highest tried); divides at 500 MHz |
| divm | divm_fmax | ratios exactly 6, 7, 8, 9, 10; up to 3.6 GHz input; divides at 250 MHz; FB duty 57.2 % (M = 7), 50.0 % (M = 10) |
| div16 | div16_fmax | ratio 16; at least 6 GHz (the highest tried); no MON edge while EN = 0 |
| cgate | cgate_glitch | at 1.2 GHz, EN stepped at 16 phases and around CK's rise: shortest GCK phase 49.8 %, no runt, no pulse escapes a park with EN low (second review, case 5), opens after 2 CK falling edges |
| obuf | obuf_edges | into 100 fF at 1 GHz: rise 68 ps, fall 60 ps, duty 50.4 %, delay 207 ps, 0.66 mW |

MOSFET instances: bias 23, osc 50, vi 7, cp_int 15, cp_prop 15, hold 9, vcwin 20, pfd 26, div2 12,
divm 67, div16 48, cgate 43, obuf 8 (343).

## Start-up sequence (logic, parameters in REF cycles of 20 ns)

Reset release → bias EN, FAST and PRESET on → BIAS_OK (time-out 250 cycles: BIAS_FAIL) → VC preset
48 cycles → FAST off, ring and dividers released (4 cycles) → binary band search, each trial band
settled 4 cycles and counted over 16 → PRESET off, pumps and vcwin on → 64 cycles → VC window
check, one-band steps (at most 4; past band 0 or 15: NO_BAND) → two good 16-cycle windows: LOCK
(16 windows without: LOCK_FAIL). After lock, VC outside the window sets WRONG_BAND only; LOCK drops
on a count error, on UP or DN at REF's falling edge in two windows in a row, or on a reference
loss. A reference loss (a three-bit Gray count of REF edges sampled on FB's falling edge, armed
while the pumps are on) tri-states cp_prop at the first sample with no new edge and cp_int with
LOR at the second; the output runs on in hold; 16 reference cycles after the reference returns the
gate closes and the search runs again. STBY_N low or GATE_EN low closes the gate and (STBY_N)
parks the ring with no REF edge needed.

## Bring-up: blocks swapped into the loop one at a time (N = 12, tt)

`python3 benches/pll.py loop --transistor LIST --m 6` with the rest behavioural; each locked.

| Transistor blocks | Lock time | VC − VREF at LOCK | MOSFETs | min per simulated µs |
|---|---|---|---|---|
| none (run beh) | 5.185 µs | −47 mV | 0 | 0.13 |
| bias | 5.265 µs | −41 mV | 23 | 0.31 |
| + vi | 5.265 µs | −4.4 mV | 30 | — |
| + hold | 5.265 µs | −3.9 mV | 39 | — |
| + vcwin | 5.265 µs | −1.8 mV | 59 | — |
| + cp_int | 5.265 µs | −0.7 mV | 74 | — |
| + cp_prop | 5.265 µs | −4.6 mV | 89 | 0.78 |
| + pfd | 5.265 µs | −5.8 mV | 115 | 1.13 |
| + div2, divm | 5.265 µs | −22 mV | 194 | 2.47 |
| + div16, cgate, obuf (all but osc) | 5.265 µs | −24 mV | 293 | 4.11 |
| all (run loop) | 5.265 µs | +23 mV | 343 | 5.2 |
