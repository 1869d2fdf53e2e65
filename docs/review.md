# yelring: review table

One row for each finding of the design review of the plan (R1 to R15) and each case of the second
review (C1 to C5), with the test or run that covers it and what that run gave. "Pending" names
the issue that will cover a finding not covered yet; such rows are on the pending list.

## Design review (R1 to R15)

| # | Finding (short) | Covered by | Result |
|---|---|---|---|
| R1 | start-up order: bias on, VC preset, then the ring | loop bench at tt (`signoff sim signoff/yelring.toml loop --corner tt`): VC − VREF when the ring is released for the first search window; cocotb `test_standby_relock`, `test_bias_timeout` | VC − VREF = 3.3 mV (≤ 10 mV); cocotb cases pass |
| R2 | a dead reference stops every REF-clocked flag | pending: the register block (PCLK) and REF-dead watching come with the next issue | not built |
| R3 | band search blind to a band step; VC window check | loop bench at tt: VC − VREF at LOCK; cocotb `test_lock_n12`, `_n16`, `_n20`, `test_no_band_high`, `test_no_band_low`. The model sweep over each corner's band table is pending (the model is not built) | +23 mV at LOCK (inside ± 0.15 V); cocotb cases pass |
| R4 | runt pulses at park and gate changes | osc bench `osc_tune` (park and restart at 10 phases of CK); cgate bench `cgate_glitch` (EN at 16 phases and ± 20 ps around CK's rise, and a park). The duty bench at every corner with 20 mismatch samples is pending | osc: parked CK 4 µV, shortest phase 45.2 %; cgate at tt: shortest GCK phase 49.8 %, no runt. Open: at sf, and at 1.6 GHz, EN falling in a window ≈ 1 ps wide ≈ 195 ps before CK's rise shortens one GCK high phase (41.7 % at sf, 37 % at ss and 1.6 GHz in a finer sweep): on the pending list under duty |
| R5 | output gate opened on a register bit alone | loop bench at tt (GATE_EN high from before reset release): CLKOUT edges before LOCK; cocotb `test_gate_not_before_lock` and the planted bug `tb/faults/gate_without_lock.patch` | 0 edges before LOCK; cocotb passes and the planted bug is caught |
| R6 | zero too high, peaking near the limit | pending: the loop model (model bench, peaking row) | not built |
| R7 | bandwidth judged on the sampled loop | pending: the loop model (bandwidth rows) | not built |
| R8 | bias noise mirrored into ISUM | `.noise` in the bias bench `bias_start` at tt: the bias unit's drain-current noise at 1 MHz with the filter and with FAST = 1 (bypassed). The jitter row (.noise of bias, DAC and vi into ISUM at each corner, in the model) is pending | 2.53 pA/√Hz filtered against 6.11 pA/√Hz bypassed; NBIAS corner 11 kHz (< 80 kHz) |
| R9 | bias current over temperature and corners | `signoff sim signoff/yelring.toml bias_start --corner tt --at temp=-40,27,125`; band_overlap at five corners × (−40, 125 °C) is pending | unit current 9.97 / 9.99 / 9.86 µA at −40 / 27 / 125 °C (−1.3 % to 0 %); over all five corners at −40, 27 and 125 °C (`signoff sim signoff/yelring.toml bias_start --corner tt,ss,ff,sf,fs --at temp=-40,27,125`) 8.93 µA (ss, 125 °C) to 11.35 µA (ff, 27 °C), −10.7 % to +13.5 %, mostly the resistor corner; VREF 0.530 to 0.575 V |
| R10 | pump currents must track the ring's current | `signoff sim signoff/yelring.toml pump_track --corner tt`: transistor bias, osc, vi and both pumps, band 0 to 15 | α from 0.189 (band 0, I_SUM 138 µA) to 0.176 (band 15, 454 µA), β·α from 0.076 to 0.071: each within 7.3 % over a 3.3× range of the ring's current |
| R11 | loss-of-reference detector tripped by the PFD's reset pulse | cocotb `test_locked_no_lor_n12`, `_n16`, `_n20` (500 locked cycles, FB and DN bridge delays 0 to 1 ns) | pass (`python tb/logic_bench.py`: failures = 0) |
| R12 | reference-loss time with the ring slowing; divider rating | cocotb `test_ref_loss_n12`, `_n16`, `_n20` (six REF stop phases each, FB stretched by 1/(1 − α) at α = 0.35 while cp_prop is on); divider benches (`div2_fmax`, `divm_fmax`, `div16_fmax`) at tt. The divider check at the top band × 1.3 at ss needs the ss band table (bands bench, pending) | worst 3.547 reference periods (≤ 4; the architecture's budget was 3.5: the excess is the case of a last REF edge rising early); dividers at tt: div2 5.6 GHz, divm 3.6 GHz input, div16 ≥ 6 GHz, against a top band of 1.22 GHz (× 1.3 = 1.58 GHz) |
| R13 | phase step measured over 4 µs | pending: model_agreement (the model and its step comparison) | not built |
| R14 | self-test must finish whether or not the loop locked | pending: the self-test monitor (next issue) | not built |
| R15 | sign-off time | loop bench at tt: MOSFET instances and minutes per simulated µs; the whole `signoff run` in CI | 343 MOSFET instances (1031 counting each `mult`); 29.3 min for 5.67 µs (5.2 min per µs) on a shared machine; CI wall time per bench: @CITIME@ |

## Second review (C1 to C5)

| # | Case (short) | Outcome | Covered by |
|---|---|---|---|
| C1 | LOCK dropped when VC drifts past ±0.15 V after lock | fixed: the ±0.15 V window chooses the band and grants the first lock only; afterwards VC outside it sets WRONG_BAND with the gate left open, and LOCK drops only on frequency, phase or reference loss | cocotb `test_case1_vc_drift_keeps_lock` |
| C2 | a one-bit REF toggle gives a false reference loss while acquiring | fixed: a three-bit Gray count of REF edges (two bits still aliased four edges in one FB interval); LOR only after two consecutive samples with no new edge | cocotb `test_case2_two_then_none`, `test_acquire_stress_no_lor`; planted bug `tb/faults/refloss_one_bit_toggle.patch` must fail it |
| C3 | standby or gate enable cannot stop the clock with the reference dead | fixed: STBY_N low and GATE_EN low close the gate and (STBY_N) park the ring combinationally, with no REF edge; cgate clears its flip-flops while EN and CK are low | cocotb `test_case3_ref_dead_standby`, `test_case3_ref_dead_gate_enable`; cgate bench |
| C4 | no exit when the reference comes back | fixed: 16 reference cycles after the reference returns, the gate closes, the hold clears, the band search reruns and the gate reopens with LOCK; LOR stays set until reset (the register block will clear it) | cocotb `test_case4_ref_returns` |
| C5 | a reset while running leaves the gate open; a short pulse escapes at restart | fixed in cgate (clear while EN and CK are low: no pulse escapes a park, bench `parked_escape` = 0) and in the logic (a reset drives the gate low and parks the ring together); the duty bench's reset-while-running case is not built (pending, under duty) | cocotb `test_case5_reset_while_running`; cgate bench `parked_escape`; the duty bench's reset-while-running case is pending |
