# yelring: review table

One row for each finding of the design review of the plan (R1 to R15) and each case of the second
review (C1 to C5), with the test or run that covers it and what that run gave. "Pending" names
the issue that will cover a finding not covered yet; such rows are on the pending list.

## Design review (R1 to R15)

| # | Finding (short) | Covered by | Result |
|---|---|---|---|
| R1 | start-up order: bias on, VC preset, then the ring | @R1@ | @R1R@ |
| R2 | a dead reference stops every REF-clocked flag | pending: the register block (PCLK) and REF-dead watching come with the next issue | not built |
| R3 | band search blind to a band step; VC window check | @R3@ | @R3R@ |
| R4 | runt pulses at park and gate changes | @R4@ | @R4R@ |
| R5 | output gate opened on a register bit alone | @R5@ | @R5R@ |
| R6 | zero too high, peaking near the limit | pending: the loop model (model bench, peaking row) | not built |
| R7 | bandwidth judged on the sampled loop | pending: the loop model (bandwidth rows) | not built |
| R8 | bias noise mirrored into ISUM | @R8@ | @R8R@ |
| R9 | bias current over temperature and corners | @R9@ | @R9R@ |
| R10 | pump currents must track the ring's current | @R10@ | @R10R@ |
| R11 | loss-of-reference detector tripped by the PFD's reset pulse | cocotb `test_locked_no_lor_n12`, `_n16`, `_n20` (500 locked cycles, FB and DN bridge delays 0 to 1 ns) | pass (`python tb/logic_bench.py`: failures = 0) |
| R12 | reference-loss time with the ring slowing; divider rating | @R12@ | @R12R@ |
| R13 | phase step measured over 4 µs | pending: model_agreement (the model and its step comparison) | not built |
| R14 | self-test must finish whether or not the loop locked | pending: the self-test monitor (next issue) | not built |
| R15 | sign-off time | @R15@ | @R15R@ |

## Second review (C1 to C5)

| # | Case (short) | Outcome | Covered by |
|---|---|---|---|
| C1 | LOCK dropped when VC drifts past ±0.15 V after lock | @C1@ | cocotb `test_case1_vc_drift_keeps_lock` |
| C2 | a one-bit REF toggle gives a false reference loss while acquiring | @C2@ | cocotb `test_case2_two_then_none`, `test_acquire_stress_no_lor`; planted bug `tb/faults/refloss_one_bit_toggle.patch` must fail it |
| C3 | standby or gate enable cannot stop the clock with the reference dead | @C3@ | cocotb `test_case3_ref_dead_standby`, `test_case3_ref_dead_gate_enable`; cgate bench |
| C4 | no exit when the reference comes back | @C4@ | cocotb `test_case4_ref_returns` |
| C5 | a reset while running leaves the gate open; a short pulse escapes at restart | @C5@ | cocotb `test_case5_reset_while_running`; cgate bench `parked_escape`; the duty bench's reset-while-running case is pending |
