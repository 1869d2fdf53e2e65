Design review
=============

Every finding of the reviews of yelring has a row below, with the case that fails, its severity,
the fix or the reason for none, and the test or run that covers it. The findings come from the
design review of the plan (R1 to R15), a second reading of the plan (C1 to C5), a review of the
first transistor loop (R16 to R21 and R27 to R29), two reviews of the revised plan (R22 to R26
and R30 to R33), a review of the landed corners (R34 to R44), the faults found in drawing the
oscillator and putting its extraction back in the loop (D1 to D6), and a review of the drawn
oscillator, the flow and the crossings (R45 to R65). Each finding was checked against the plan and, where one had landed, against the
design before the plan was changed. No limit of the specification was eased.

A finding is high when a binding row, the loop's function or the sign-off itself would fail,
medium when it costs a margin or a figure of merit, and low when it concerns documentation or test
coverage. A result given as pending has not been measured yet. The runs named in the results are
listed at the end.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Standby also held the bias off, and the sequencer waited for BIAS_OK before it released
       standby, so every reset ended in BIAS_FAIL. The hold capacitor also needed about 1.3 µs to
       reach VREF, which fell inside the first search windows.
     - high
     - The bias has its own enable and STBY_N is a pin. Reset release turns on the bias, FAST and
       PRESET, and the ring is released only after BIAS_OK and the VC preset.
     - ``loop`` at tt (VC − VREF when the ring is released); ``hold_preset`` at five corners,
       −40 and 125 °C (settling from 0 V to within 10 mV of VREF); cocotb
       ``test_standby_while_locked`` and ``test_bias_timeout``
     - VC − VREF is 3.9 mV at ring release against 10 mV (signoff-run), and the preset settles
       to 10 mV in 0.56 µs at worst (ss, −40 °C) against the 0.82 µs held after BIAS_OK (hold
       corners). The cocotb cases pass (signoff-run).
   * - R2
     - With the reference dead every REF-clocked part stopped. The sequencer never left reset, its
       time-outs never counted, LOR could not be read and LOCK stayed high.
     - high
     - Registers run on PCLK and watch REF activity from there (REF_DEAD). LOR clears LOCK at once,
       and LOR and FAIL are sticky pins.
     - ``logic``: REF dead from reset, stopped after lock and returning, with the flags read
       through the register port
     - ``test_ref_dead_from_reset`` (REF_DEAD and FAIL 2.68 µs after release) and
       ``test_ref_stops_and_returns`` pass (signoff-run).
   * - R3
     - A 16-cycle count resolves 62.5 MHz at N = 20 against 50 MHz between bands, so the search
       could choose a band in which VC rails or locks at the window's edge. A loop locked in a
       wrong band still counts exactly 16·N, so the self-test could not see it.
     - high
     - vcwin compares VC with VREF ± 0.15 V. Once the loop is closed the sequencer steps one band
       while VC is outside, and the monitor reports WRONG_BAND.
     - ``loop`` at tt (VC − VREF at LOCK); cocotb ``test_lock_n12``, ``_n16``, ``_n20``,
       ``test_no_band_high``, ``test_no_band_low``; ``model`` sweep across band pairs on each
       corner's band table at N = 12 and 20
     - VC − VREF is −34 mV at LOCK (signoff-run loop), and the cocotb cases pass (signoff-run).
       The model's cold start locks at N = 12, 16 and 20 on each corner's band table, with one
       window step at ff, N = 16 (model, signoff-run). A sweep across band pairs on each
       corner's table is not run.
   * - R4
     - Standby parking the ring in CK's high phase cut that phase short, and gate enable reached
       the gate's latch from the REF domain without a synchroniser. Either gives a runt pulse, which
       fails the duty row.
     - high
     - cgate passes EN through two flip-flops on CK's falling edge and changes only while CK is
       low. The osc takes STBY_N on CK's falling edge and parks with CK low.
     - ``osc_tune`` (park and restart at 10 phases of CK); ``cgate_glitch`` (EN at 16 phases and
       ± 20 ps around CK's rise, and a park); ``duty`` at every corner with 20 samples
     - Least phase 46.5 % through a park and restart (osc_tune) and 48.8 % with no runt
       (cgate_glitch) at tt (blocks-tt), and at least 48.17 % on GCK and 46.35 % on CLKOUT at
       the five corners (cgate corners). ``duty`` gives at least 44.28 % (sf) against 40 % over
       20 samples at each corner (signoff-run).
   * - R5
     - The output gate opened on a register bit alone, so CLKOUT ran during search and acquisition
       with phases of 34 to 37 % of the nominal period.
     - high
     - CLKOUT runs only while gate enable and LOCK are both high, and on through a reference loss
       in hold. The sequencer closes the gate before a band, N or standby change.
     - ``loop`` at tt with gate enable set before reset release; cocotb
       ``test_gate_not_before_lock`` with the planted bug ``gate_without_lock``
     - No CLKOUT edge before LOCK, with gate enable written about 0.25 µs after reset release,
       before the ring starts (signoff-run loop). The cocotb case passes and fails on the planted
       bug (signoff-run).
   * - R6
     - The plan's own numbers put the zero at 0.31 MHz rather than 0.25 MHz, so ζ fell to 0.85 to
       0.90 at low gain and low MIM capacitance, with 1.46 to 1.64 dB of peaking against a 1.5 dB
       limit.
     - high
     - The zero is placed at 0.20 MHz with C_i of about 40 pF, for ζ ≥ 1.1 at the low-capacitance
       corner.
     - ``model`` at five corners and every N (peaking row, fitted parameters printed)
     - Peaking 0.89 dB (ss) to 1.34 dB (ff, N = 20) against 1.5 dB, with the zero at 0.13 (ss)
       to 0.26 MHz (ff) (model, signoff-run). ζ is 0.99 to 1.07 at ff, the low-capacitance
       corner (35.7 pF), short of the 1.1 aimed at, and 1.10 to 1.42 at the other corners.
   * - R7
     - Bandwidth was estimated as 1.15·K_p/2π, but the sampled loop at K_p·T_ref = 0.34 gives
       3.75 MHz where the formula gives 2.98 MHz.
     - medium
     - Bandwidth and peaking are judged on the edge-by-edge loop.
     - ``model`` (bandwidth and peaking rows)
     - Bandwidth 1.13 MHz (ss, N = 20) to 1.54 MHz (fs, N = 12) against 1 to 5 MHz, and peaking
       at most 1.34 dB (ff) against 1.5 dB (model, signoff-run).
   * - R8
     - The bias unit's current noise, mirrored about 40 times into ISUM, modulates the ring
       directly. It gives −84.5 dBc/Hz at 1 MHz from 800 MHz, 15.5 to 20 ps of jitter on its own
       against the 15 ps limit.
     - high
     - NBIAS is filtered below 80 kHz and bypassed by FAST at start-up, the mirrors are long with
       low gm/I, and the budget is set at the ring's input (ring ≤ −93 dBc/Hz, ISUM sources
       ≤ −98 dBc/Hz at 1 MHz).
     - ``bias_start`` at tt (``.noise`` of the unit with and without the filter); jitter row in
       ``model`` at five corners
     - 2.53 pA/√Hz filtered against 6.11 pA/√Hz bypassed at 1 MHz, NBIAS corner 11.0 kHz
       (blocks-tt). Jitter misses its limit at 54.4 ps (ss) to 81.6 ps (ff) against 15 ps, of
       which the master chain gives 50 to 77 ps, the ring devices 16 to 23 ps and the bias 3.0 to
       3.4 ps (model, ci-clone-2).
   * - R9
     - With f proportional to I_SUM and a plain beta multiplier, the band map moves by ×0.63
       (ss, −40 °C) to ×1.66 (ff, 125 °C), so band_overlap fails at both temperature ends.
     - high
     - The bias current is a PTAT plus CTAT sum, within ± 15 % over every corner and temperature,
       and the bands bench prints it.
     - ``bias_start`` at five corners and −40, 27 and 125 °C; band_overlap (``bands``)
     - The bias unit gives 8.93 µA (ss, 125 °C) to 11.33 µA (ff, −40 °C), −10.6 % to +13.4 % of
       its 9.99 µA at tt (signoff-run bands, blocks-tt). The corners at 27 °C are not run.
       band_overlap is met, with at least two bands for every output at every corner and
       temperature (signoff-run). Crossed with the passives' corner it reads 8.48 µA (ff,
       resistors high, −40 °C) and 11.97 µA (ss, resistors low, 125 °C), −15.2 % and +19.8 %,
       outside the budget and on the pending list (crossings).
   * - R10
     - Pump currents taken from NBIAS track neither K_ico nor N. K_ico·I_p spreads by about ×2 at
       ss and 125 °C, which takes the bandwidth to 5 MHz.
     - high
     - Both pumps mirror NCTL, a filtered replica of the ring's own current, so the crossover
       stays near α·f_ref at every N, band and corner.
     - ``pump_track`` at tt (bands 0 to 15); bandwidth rows in ``model``
     - From band 0 to 15, over 93 to 532 µA of ring current, α falls from 0.192 to 0.174 (UP)
       and 0.188 to 0.181 (DN) and β·α from 0.077 to 0.070, a spread of 10.5 % (blocks-tt).
       Bandwidth stays within 1.13 to 1.54 MHz over every N and corner (model, signoff-run).
   * - R11
     - A loss-of-reference detector that samples DN on FB's edge sees the PFD's own reset pulse
       (150 to 250 ps) in steady lock, trips and opens the loop.
     - high
     - REF edges are counted and sampled on FB's falling edge, armed while the pumps are on. DN's
       level is not tested.
     - cocotb ``test_locked_no_lor_n12``, ``_n16``, ``_n20`` (500 locked cycles, FB and DN delays
       0 to 1 ns)
     - pass (signoff-run)
   * - R12
     - After a reference loss DN sticks and the proportional pump slows the ring by α ≈ 0.22, so
       two FB edges take 3.6 to 4.1 reference periods against the 4-period limit. During
       acquisition the same pump lifts the ring 22 to 35 % above its band, past the dividers'
       rating.
     - high
     - The first missed REF edge tri-states cp_prop, and the second tri-states cp_int and raises
       LOR. The dividers are rated to the top band times 1.3 at every corner, which is 2.1 GHz on
       CK (1.05 GHz into divm).
     - cocotb ``test_ref_loss_n12``, ``_n16``, ``_n20`` (six stop phases, FB stretched by
       1/(1 − α) at α = 0.35); ``div2_fmax``, ``divm_fmax``, ``div16_fmax`` at five corners,
       clocked through copies of the ring's CK buffer and div2's output stage
     - Worst 3.42 periods against 4 (N = 14, ff's α) over 150 cases at N = 12 to 20
       (signoff-run). Every divider divides at its rating at all five corners, and the highest
       passing clock is 3.4 GHz for div2, 2.2 GHz into divm and 4.4 GHz for div16, all at ss
       (divider corners).
   * - R13
     - The plan measured the phase step over 2 µs, while the locked row defines 4 µs.
     - low
     - The step is measured over 4 µs.
     - ``step`` (model_agreement)
     - Met. The step bench runs over 4 µs with a ring cycle over 94 in the whole deck:
       model_agreement 8.88 % at tt, 9.64 % at ss and 9.59 % at ff (step-corners, and the same in
       ci-clone-3).
   * - R14
     - The self-test ran only after lock, which a stuck oscillator or a dead reference never
       reaches, so the run would end in a crash rather than a flag.
     - high
     - The monitor ends its window whether or not the loop locked and reports its flags.
     - ``selftest`` with the three planted faults (stuck oscillator, dead reference, wrong band)
     - No flag on a healthy loop at tt, ss and ff, with 256 counted of 256 (signoff-run). Each
       planted fault raises one flag at all three corners: STUCK for the stuck oscillator and
       DEADREF for the dead reference, and WRONG rather than WRONG_BAND for the wrong band (counts
       364 to 474). With the stuck oscillator and the wrong band the loop never locks, and the
       self-test still ends with its flag (signoff-run).
   * - R15
     - A whole loop of about 500 MOSFETs run from reset for 17 to 25 µs at 1 GHz takes about
       3 hours a corner (a 448-MOSFET trial took 576 s per simulated µs), against CI's 120 minutes.
     - high
     - The whole deck stays near 300 MOSFETs with compact dynamic flip-flops. The loop runs at
       N = 12, and power is a short run of its own at N = 20.
     - ``loop`` at tt (MOSFET count and minutes per simulated µs); CI wall time per bench
     - 400 MOSFET instances (1053 devices with multipliers) at 5.7 minutes per simulated µs at
       tt (signoff-run loop). The signoff-run took 69 wall minutes and 241 CPU-minutes, of which the
       specification rows took 50 wall minutes and the loop 40.9. The power run at N = 20 ended
       without a figure because its window ran past the end of the waveform (signoff-run); with
       the window fixed it gives 2.717 mW in 10.5 CPU-minutes (power-tt). The clean-clone CI run
       ci-clone-2 took 74 wall minutes and 257 CPU-minutes (rows 54 minutes, faults 18, the cold
       start 43.9). On a faster machine ci-clone-3 took 37.8 wall minutes and 164.6
       CPU-minutes (rows 26.7 minutes, faults 10.4, the cold start 19.5 at 2.7 minutes a
       simulated µs).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - After the first lock, VC drifting past VREF ± 0.15 V dropped LOCK and closed the gate in
       normal running.
     - high
     - The window chooses the band and grants the first lock only. Afterwards VC outside it sets
       WRONG_BAND and leaves LOCK and the gate alone, and LOCK drops only on count, phase or
       reference loss.
     - cocotb ``test_vc_drift_keeps_lock``
     - pass (signoff-run)
   * - C2
     - A one-bit REF toggle sampled on FB aliases when two REF edges fall in one FB interval during
       acquisition, which reads as a reference loss.
     - high
     - A three-bit Gray count of REF edges, with LOR only after two samples in a row that see no
       new edge.
     - cocotb ``test_refloss_two_then_none``, ``test_acquire_stress_no_lor``; planted bug
       ``refloss_one_bit_toggle``
     - Both cases pass, and ``test_refloss_two_then_none`` fails on the planted bug
       (signoff-run). As a sign-off fault the same bug fails 8 cases of logic_tests
       (signoff-run).
   * - C3
     - With the reference dead, standby and gate enable could not stop the clock, because both
       acted through REF-clocked logic.
     - high
     - STBY_N low or gate enable low closes the gate without a REF edge, and STBY_N also parks
       the ring. cgate clears its flip-flops while EN and CK are low.
     - cocotb ``test_ref_dead_standby``, ``test_ref_dead_gate_enable``;
       ``cgate_glitch``
     - The cocotb cases pass (signoff-run), and no pulse escapes a park at any of the five
       corners (cgate corners).
   * - C4
     - Nothing defined what happens when the reference returns, so the loop stayed in hold.
     - high
     - After a set number of good reference cycles the gate closes, the search reruns and the gate
       reopens with LOCK. LOR stays readable until it is cleared.
     - cocotb ``test_ref_stops_and_returns``
     - Passes, with the gate closed 400 ns after REF returns and LOCK again 6.52 µs after it
       (signoff-run).
   * - C5
     - A reset while running left the gate open, so a short pulse could escape when the ring
       restarted.
     - high
     - A reset drives the gate low and parks the ring together, and cgate clears while EN and CK
       are low.
     - cocotb ``test_reset_while_running``; ``cgate_glitch`` (parked_escape); reset while
       running in ``duty``
     - The cocotb case passes (signoff-run), parked_escape is 0 at the five corners (cgate
       corners), and the ``duty`` runs, each parked as a reset parks the ring, give at least
       44.28 % (sf) against 40 % (signoff-run).

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R16
     - The band DAC switched each bit at its mirror gates, so a bit turning on pulled up to 3 pF of
       gate down onto a 20 µA diode. From band 7 to 8 the ring dipped to 421 MHz and settled after
       about 0.2 µs at tt and 0.7 µs at ss, while the search judged each trial 80 ns after the
       change. At ss the search kept a wrong bit, and four window steps (the most allowed) walked
       the band down, one short of NO_BAND.
     - high
     - Bits switch in the current path or steer their current, so the mirror gates stay charged. A
       band step settles to 0.5 % within half the search's settling time at every corner, and that
       time is set from the measured figure.
     - ``band_step`` at tt, ss and ff (steps 7 to 8 and 0 to 15 both ways); the ss loop locking in
       the band the search chose
     - band_step settles in 28.4 ns at tt, 33.1 ns at ss and 23.9 ns at ff against 40 ns, the
       15 to 0 step the slowest (signoff-run). At ss the model's cold start with the logic keeps
       the band the search chose at N = 12, 16 and 20 (model, signoff-run), and no transistor
       loop runs at ss.
   * - R17
     - The sequencer's waits were fixed guesses (VC preset 0.96 µs, loop settle 1.28 µs, 0.48 µs a
       window step), so timers and band steps set the lock time: 5.3 µs at tt and 11 µs at ss.
       That time is also the length of every transistor-loop run in CI.
     - medium
     - Each wait is set from the settling it covers, measured at ss (hold preset, DAC settling, the
       loop's settling to the window's resolution), plus margin.
     - lock_time (``model`` at ss); ``loop``
     - lock_time is 7.83 µs at ss against 20 µs, and 6.63 to 8.95 µs over the five corners, the
       longest at ff after one window step (model, signoff-run). The cold start on transistors
       locks in 6.73 µs at tt (signoff-run loop).
   * - R18
     - CI took 56 to 68 minutes, set by the ss loop run alone (53.6 minutes for 13.2 µs). Adding
       the phase step to that run would take every corner past an hour, beyond CI's limit on a
       2-core machine.
     - medium
     - The cold start on transistors runs once, at tt. At each speed corner one run from preset
       codes and voltages with a phase error serves loop_lock and model_agreement. Each
       transistor-loop run stays within 30 minutes, and CI within 200 CPU-minutes.
     - ``loop`` (wall minutes printed); CI time
     - Met in ci-clone-3 except for one step run: the cold start took 19.5 wall minutes, the
       step runs 19.5, 19.8 and 21.2 at tt, ss and ff, and CI 164.6 CPU-minutes and 37.8 wall
       minutes on ci-clone-3's machine. The ff step run's 21.2 minutes stands on the pending
       list. On ci-clone-2's machine the cold start took 40.9 minutes (signoff-run) and
       CI 257 CPU-minutes (ci-clone-2), and 76.6 minutes before xtrtol=7
       (loop-tt-before-xtrtol).
   * - R19
     - The model comparison inside the loop run after LOCK doubled the longest run, and started
       from a state the model did not share.
     - medium
     - A step run: the whole transistor deck from the corner's band with VC preset, static control
       pins and a 1 ns reference phase error for 4 µs, and the model from the same start.
     - ``step`` (model_agreement at tt, ss and ff)
     - model_agreement is 8.88 % at tt, 9.64 % at ss and 9.59 % at ff against 20 % over 4 µs,
       with a ring cycle over 94 in the whole deck (ci-clone-3). Over 4 µs at a ring cycle over
       47 it was 22.11 % at tt before the pulse fit (step-tt-4us).
   * - R20
     - The loop run stopped 300 ns after LOCK, so nothing showed that lock was held.
     - low
     - The loop run continues for two lock windows after LOCK and shows LOCK held with CLKOUT at
       exactly N·f_ref.
     - ``loop``
     - LOCK holds through the window after LOCK, with 192 CLKOUT cycles in it (600.0 MHz)
       (signoff-run loop). The run stops 360 ns after LOCK, so it shows one lock window, not two.
   * - R21
     - The tuning plot and K_ico came from I_SUM forced through vi's nominal gm, not from the
       transistor vi within the pump's real compliance window, which band_overlap must use.
     - medium
     - The bands bench runs the ring with the transistor vi, with VC swept over the window in
       which the transistor pumps stay within 10 % of nominal at that corner and temperature.
     - ``bands`` (band_overlap at five corners, −40 and 125 °C)
     - band_overlap is met. Every output lies in at least two adjacent bands at the five corners,
       −40 and 125 °C, with VC inside the window where both transistor pumps stay within 10 %
       (signoff-run).
   * - R27
     - At ss band 15 reached only 981 MHz at 125 °C and 852 MHz at −40 °C, even at VREF + 0.25 V,
       and the tuning slope near the top fell to about 105 MHz/V. 1000 MHz was out of reach, so
       band_overlap failed and N = 18 and 20 could not lock at ss.
     - high
     - Band 15 at VREF reaches at least 1.1 GHz at every corner and temperature in the schematic
       with its wire loads, with the slope near the top at least half its tt value.
     - ``bands`` at five corners, −40 and 125 °C; ``model`` and ``loop`` at N = 20 at ss
     - Band 15 at VREF reaches 1274 MHz at worst (ss, −40 °C), and its slope over the window is
       0.72 (ss, −40 °C) to 1.16 times tt's at the same temperature (signoff-run bands). At ss
       the model locks N = 20 in band 6 with 1.13 MHz and 0.89 dB (model, signoff-run). No
       transistor loop runs at N = 20 at ss.
   * - R28
     - At ff band 0 ran at 641 MHz (−40 °C) and 678 MHz (125 °C) at VREF, so 600 MHz lay in band 0
       alone at 125 °C and on the window's edge at −40 °C.
     - high
     - A lower base current or a wider DAC span, so that 600 MHz lies in two adjacent bands inside
       the window at the fastest corner and temperature.
     - ``bands`` at ff and fs, 125 °C
     - 600 MHz lies in two adjacent bands inside the window at ff and fs, 125 °C, and at ff,
       −40 °C (signoff-run bands).
   * - R29
     - The phase test sampled UP and DN at REF's falling edge, half a reference period after the
       rising edge, so it passed any error under 10 ns. In the ss loop run the DN pulses were 1.7
       to 2.1 ns wide 0.3 µs after LOCK, and CLKOUT ran 0.12 % low.
     - high
     - LOCK also needs every UP and DN pulse below about 0.5 ns over the lock windows. The loop
       bench prints the widest pulse before LOCK.
     - ``loop`` at tt, ss and ff (widest pulse at LOCK); cocotb
       ``test_phase_error_fb_leading_no_lock`` and ``test_phase_error_fb_lagging_no_lock``
     - The widest pulse before LOCK is 187 ps on UP and 269 ps on DN at tt (signoff-run loop),
       and ss and ff are not run on transistors. Both cocotb cases pass, a held 1 ns error giving
       1.16 to 1.20 ns pulses and no LOCK (signoff-run).

Reviews of the revised plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R22
     - One count of a 16-cycle search window is 6.25 %, more than the 5.6 % band step. At N = 20 a
       band 4.5 % fast is kept in about a quarter of windows, and the loop then locks at
       VC − VREF ≈ −0.18 V, outside the window, so a window step follows. A check after about two
       time constants of the slow pole can still pass a marginal VC.
     - medium
     - The last search trial counts over about 64 cycles (1.6 %), and the window check waits at
       least three time constants of the model's slow pole.
     - ``model`` with cocotb on each corner's band table, target swept across band pairs at N = 12
       and 20; ``loop`` at ss
     - The model's cold start with the logic locks at N = 12, 16 and 20 on each corner's band
       table and needs a window step only at ff, N = 16 (model, signoff-run).
       ``test_search_lands_in_window`` (six targets across one band step at N = 12 and 20, one
       band table) passes with one step in twelve starts (signoff-run). The sweep on every
       corner's table and the loop at ss are not run.
   * - R23
     - The plan's lock rule counted 16·N ± 1, which only the monitor's 256-cycle window gives, so
       two lock windows would have taken the loop run past an hour.
     - low
     - The lock rule counts FB 16 ± 1 over 16-cycle windows, and the 16·N count over 256 cycles
       belongs to the monitor. The landed logic already counted FB.
     - ``loop`` at tt, ss and ff (lock time)
     - 6.73 µs at tt (signoff-run loop). ss and ff are not run on transistors, and the model's
       cold start gives 7.83 µs at ss and 8.95 µs at ff (model, signoff-run).
   * - R24
     - Standby while locked parks the ring, so FB stops while REF runs and the PFD holds UP. With
       LOCK and gate enable still high the gate could reopen at once on release, with the ring fast
       from the pumped-up VC and its phases at 36 to 39 % of nominal.
     - high
     - Standby drops LOCK and tri-states both pumps at once. The restart runs from the VC preset,
       and the gate reopens only with a new LOCK.
     - cocotb ``test_standby_while_locked``: standby while locked, LOCK and both pump enables low
       within two REF cycles, no CLKOUT before the new LOCK
     - Passes, with LOCK again 6.17 µs after STBY_N rose (signoff-run).
   * - R25
     - A step run started with VC at VREF leaves the ring up to 2.8 % off its target, so frequency
       acquisition swamps the 1 ns step, and a 1 % difference between the deck's and the model's
       ring tables moves the result by about a third.
     - medium
     - VC is preset to the band's locked value from the bench's own ring runs, the dividers are
       aligned to REF, and the 1 ns phase error is there from the start.
     - ``step`` (model_agreement at tt, ss and ff)
     - With VC preset at −34, +53 and +78 mV the runs start 0.51 % (tt), 0.36 % (ss) and 0.28 %
       (ff) above 600 MHz, and model_agreement is 15.8 %, 5.3 % and 8.2 % against 20 %
       (signoff-run); with the pulse fit's cases at ±20 ps, 4 µs and a ring cycle over 94 it is
       8.88 %, 9.64 % and 9.59 % (ci-clone-3).
   * - R26
     - At M = 7 FB is high for 4/7 of its period, and with the ring slowed by α after the last REF
       edge the second miss falls near 3.9 to 4.0 reference periods before gate delays, against
       the 4-period limit.
     - high
     - Reference-loss cases run at every N with divm's measured duty at odd M and the corner's
       fitted α. If the margin is thin, both pumps are tri-stated at the first miss and LOR
       follows on the second.
     - ``logic`` (reference_loss over N = 12 to 20 and the worst stop phase)
     - Worst 3.42 periods against 4 over N = 12 to 20, six stop phases and every corner's fitted
       α (signoff-run). The cases hold FB high for 57.1 % at M = 7, where divm gives 57.0 %
       (blocks-tt).
   * - R30
     - R29's sample a fixed delay after REF misses a leading FB. DN rises at FB's edge and is reset
       at REF's edge plus the reset delay, so it is low at the sample however wide it was, and a
       ring held 6 % fast by the proportional pump with VC at its rail keeps LOCK.
     - high
     - Each pulse is judged by its own width. The pfd compares UP and DN with delayed copies of
       themselves (a replica of the reset path plus about 0.25 ns, on UPL and DNL), and a pulse
       that outlives its copy sets a flag that the logic clears every window.
     - cocotb ``test_phase_error_fb_leading_no_lock``, ``_lagging_no_lock``,
       ``_leading_drops_lock`` and ``_lagging_drops_lock`` (a 1 ns error of either sign held: no
       LOCK, and LOCK drops from lock); ``loop`` (widest pulse of each sign at LOCK)
     - The four cases pass, and LOCK drops 0.98 µs after the error appears (signoff-run). At
       LOCK the widest pulses are 187 ps (UP) and 269 ps (DN) at tt (signoff-run loop), inside
       the 435 ps at which the replica flags a pulse (pfd_reset, blocks-tt).
   * - R31
     - The step figure was an RMS difference over 4 µs as a share of 1 ns. The transistor error
       falls below 0.1 ns within 0.2 µs, so a model predicting no error scored 10.5 % and models
       with half or double the bandwidth 6.5 % and 4.4 %, all inside 20 %. Settling within 0.5 ns
       was also met with the integral pump disconnected.
     - medium
     - The figure divides by the transistor trajectory's own RMS over the same 4 µs, settle_us
       counts to within 0.1 ns of the final error, the model takes its start frequency from the
       transistor run's first FB periods, and a planted model fault (α doubled) must fail
       model_agreement.
     - ``step`` (model_agreement at tt, ss and ff) and the model fault
     - The bench divides by the transistor trajectory's own RMS, counts settle_us to within
       0.1 ns and starts the model from the transistor run's FB periods, giving 8.88 % at tt,
       9.65 % at ss and 9.59 % at ff over 4 µs (step-corners). The planted model fault (α
       doubled) is caught by replaying step-corners' recorded tt step against the model: 119.6 %
       against 20 %, and 8.88 % without it (run outside signoff on a patched copy); the sign-off's
       own rerun of model_agreement is not used, since it runs the three step corners one after
       another.
   * - R32
     - With replica pumps the crossover follows the tuning slope while the zero stays put. A slope
       at half its tt value takes ss at N = 20 from 1.35 MHz to 0.77 MHz with ζ = 0.85 and 1.6 dB
       of peaking, so bandwidth_low and peaking fail.
     - high
     - At the band where ss locks N = 20 the slope is at least 0.8 of its tt value at the same
       frequency.
     - ``bands``; bandwidth_low and peaking in ``model`` at ss, N = 20
     - Missed. At 1 GHz the ss ring's slope is 265 MHz/V against 385 MHz/V at tt, 0.69 of it at
       125 °C (0.65 at −40 °C), against at least 0.8 (signoff-run bands). bandwidth_low and
       peaking still hold at ss, N = 20, with 1.13 MHz and 0.89 dB (model, signoff-run). A vi
       whose gain grows with the band code reached 0.86 and 0.82 (slope-landed) but was not
       landed: peaking at ff rose to 1.40 dB, the cold start at tt locked one window later, and
       the whole deck grew by 35 MOSFETs (slope-whole; the design failures list has the
       figures).
   * - R33
     - The lock budget left out the settle wait (about 1.8 µs) and the window step, so the cold
       start came to 8.0 to 8.5 µs, 33 to 42 minutes at tt, and with three step runs took half of
       the 200 CPU-minute budget.
     - medium
     - The last search trial counts over about 64 cycles instead of budgeting a window step, for
       about 7 µs. The cold start at tt is allowed 35 minutes and starts first, each step run
       20 minutes, and every bench prints its CPU-minutes.
     - ``loop`` at tt (wall minutes); CI's CPU-minute total
     - Met on ci-clone-3's machine except for the ff step run. The cold start at tt took
       19.5 wall minutes against 35 and CI 164.6 CPU-minutes, while the step runs took 19.5,
       19.8 and 21.2 wall minutes against 20 each (ci-clone-3, pending). On ci-clone-2's
       machine the cold start took 40.9 minutes and signoff-run 241 CPU-minutes
       (signoff-run). The cold start still locks at 6.73 µs at tt on transistors, but the
       model's cold start takes 6.95 to 7.83 µs over the corners against the 7 µs aimed at
       (ci-clone-3, pending). The deck benches print no CPU-minutes, so the total by bench is
       not measured.

Review of the landed corners
----------------------------

Found on the tree landed after the logic, model and corners were built, by a clean-clone CI run,
the loop waveform at tt, and three readers on the analog netlists and benches, the logic and
tests, and the model and its jitter estimate. Each finding was checked by rerunning or
recomputing it before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R34
     - The loop bandwidth was 1.387 MHz at tt, N = 16, against the nominal 2 MHz, and 1.151 MHz
       at ss, N = 20. α of about 0.2 set the crossover near 1.2 MHz and cost about 28 % of the
       oscillator's jitter.
     - medium
     - Both pumps are about 1.45 times stronger: cp_prop mirrors 7 master units and cp_int 3,
       with their switches and EN passes widened in step, for α of 0.27 to 0.24 and β·α of
       0.116 to 0.105 over bands 0 to 15.
     - ``pump_track``; ``model`` at five corners; ``spur``, ``hold`` and ``logic``
     - Bandwidth 1.768 to 2.844 MHz over the corners and N (limit 1 to 5 MHz), 2.529 MHz at
       tt, N = 16, peaking at most 1.084 dB, jitter 37.4 to 68.1 ps against 54.4 to 81.6 ps
       before (ci-clone-6); ref_spur −43.9 dBc at worst, hold step −0.55 to −1.12 % with drift at
       most 0.076 %, reference_loss 3.398 periods (ci-clone-6). The nominal 2.0 ± 0.2 MHz and the
       1.6 to 2.5 MHz aimed at are missed once the pump fit covers long pulses (see R42), since
       the charge near zero error rises at 1.0 to 1.4 times the DC current and the bandwidth
       follows the static phase error: pending, with three recorded attempts (run pump-scale).
   * - R35
     - REF and PCLK reached every whole-loop deck from an ideal 50 ps pulse, and pfd_reset drove
       REF and FB the same way, while the model's pulse fit used 200 ohm. The reset delay had 1 to
       2 ps to spare against its target on ideal edges.
     - medium
     - Every clock and logic pin of a deck enters through 200 ohm with 50 ps edges, in the fit's
       decks as in the transistor runs. pfd_reset and the fit's pulse deck take FB from div2 and
       divm running in the same deck.
     - ``pfd_reset`` at five corners; ``step`` at tt, ss and ff; ``loop`` at tt
     - With real edges the PFD's pulses split at zero error, UP 197.0 and DN 176.8 ps at tt,
       256.4 ps (UP) at ss and 141.8 ps (DN) at ff against 150 to 250 ps, since FB from divm rises
       in 106 ps against REF's 50 ps (run loads-corners): pending. model_agreement 5.06, 4.93 and
       6.32 % and the cold start on transistors at 7.125 µs (ci-clone-6).
   * - R36
     - CK was loaded by a lumped 30 fF in bands, spur, osc_tune and the fit, and by 20 fF in
       duty, in place of div2, div16 and cgate.
     - medium
     - CK carries div2 (into divm), div16 and cgate (into obuf and 100 fF) in osc_tune and the
       divider benches, the same with div16 and divm by their input stages in bands, band_step,
       spur and duty, and the gates it reaches in div2, div16 and cgate in the fit's decks.
     - ``bands`` and ``duty`` at five corners; ``osc_tune`` and ``model`` at tt
     - least_bands unchanged at 2 (ci-clone-6), min_phase_pct 43.99 % at worst against 44.28 %
       before, K_ico at band 8 2.648 against 2.650 MHz/µA, and no band moved by 0.1 % (runs
       loads-corners and ci-clone-6). The whole chains in the fit's decks cost 2.8 times its CPU,
       so the fit carries the gates CK reaches.
   * - R37
     - Peaking had no known-answer test: halving it in the analysis left every test passing.
     - low
     - A second-order transfer with ζ = 0.3 must read 4.85 ± 0.05 dB and the half-power
       frequency of its closed form.
     - pytest ``test_bandwidth_and_peaking_of_a_known_second_order_transfer``
     - Passes: 4.846 dB and the closed form within 0.2 % (ci-clone-5). A halved peaking reads
       2.42 dB, outside 4.85 ± 0.05, so the test fails on it (worked from the test's figures, not
       run on a patched copy).
   * - R38
     - Each worst was picked by bare min or max in three places, and no test gave those picks
       unequal inputs in both orders.
     - low
     - ``measure.worst`` picks every worst (bandwidth, peaking, lock time, leakage, hold drift,
       reference-loss periods, no-band time, cold start, DAC settling, BIAS_OK, the fit's checks)
       and raises on an empty or non-finite set.
     - pytest ``test_worst_picks_either_side_in_any_order``,
       ``test_worst_refuses_an_empty_or_non_finite_set``
     - Pass (ci-clone-5).
   * - R39
     - A transistor step run cut at 1.2 µs of its 4 µs gave error_pct 0.0 % and settle_us
       0.36 µs.
     - medium
     - Both runs must cover the span from the second reference edge to 4 µs, and every edge of
       either run must have a partner within a quarter period.
     - pytest ``test_error_pct_refuses_a_cut_run_on_either_side``,
       ``test_error_pct_refuses_an_unpaired_edge_on_either_side``,
       ``test_settle_us_refuses_truncated_or_unsettled_runs``,
       ``test_replay_refuses_a_cut_transistor_run``
     - Pass (ci-clone-5).
   * - R40
     - The reference_loss row took each corner's α from a committed fit whose netlist hash was
       never read and held the clone's absolute path.
     - medium
     - The digests are taken without the schematic path lines, by one function for the
       generator and the bench, and the logic bench refuses to run on a mismatch, naming the
       cells.
     - pytest ``tb/test_netlist_digest.py`` (a copy with cp_prop's mirror changed is refused, a
       copy at another path passes)
     - Pass (ci-clone-5). The fit was regenerated on the stronger pumps and the new benches.
   * - R41
     - A 1 µs gap in REF during the band search at N = 20 ended in NO_BAND, since the detector
       was armed only with the pumps on.
     - high
     - Reference loss is watched whenever the dividers run. With the pumps off a miss is a run
       of blank FB intervals longer than the band's own runs allow (at most six), and the search
       restarts from the VC preset through the hold path. The ring's release waits eight
       reference cycles, so that the detector has learned band 8 before the first trial.
     - cocotb ``test_ref_gap_in_search``, ``test_short_ref_gaps_in_search``
     - Both pass: the 1 µs gap locks 8.35 µs after REF returns, in band 12, with LOR set and
       NO_BAND clear (run logic-refgap), and every other case passes (0 of 45 failed,
       ci-clone-6). 384 runs with gaps of 20 to 300 ns from 1 to 108 REF edges after the ring's
       release ended in no NO_BAND (sweeps, not committed). reference_loss is 3.398 periods.
   * - R42
     - model_agreement did not see the integral path: the model took its start from the
       transistor run's first FB periods, and its integral gain could be scaled from 0.36 to 1.66
       times within 20 %. Started from its own ring it read 17.5 % at tt.
     - high
     - The model starts from its own fitted ring at the preset band and VC, the share is taken
       from the second edge, and the step starts 30 mV below the lock point so that the integral
       path carries the tail. The pump fit covers the pulses a step drives, up to 2 ns of either
       sign: each side's gain comes from the 1 and 2 ns cases, and the charge left at each case
       is a table over the phase error. A planted slip of β·α × 1.6 in the model's code must fail
       the replay of the recorded tt step.
     - ``step`` at tt, ss and ff; the replay test at β·α × 0.5 and × 1.6; the planted faults
       ``model_alpha_doubled`` and ``model_beta_alpha_raised``
     - model_agreement 5.07, 4.92 and 6.32 % at tt, ss and ff against 20 % (ci-clone-6); 17.5 %
       at tt on the earlier recorded step with the model's own start, and 13.6 % at ss with the
       pulse fit of before (runs step-corners and step-corners-5). The replay of step-corners-7's
       tt step reads 5.06 % clean, 63.1 and 30.5 % at β·α × 0.5 and × 1.6, 35.1 % with α doubled
       and 30.5 % with the planted β·α slip, and both model faults are caught (ci-clone-6).
   * - R43
     - Bandwidth, peaking and jitter were judged at the model's own band choice, band 2 at tt,
       N = 16, 5 mV inside a window typed in as ±0.15 V, where the RTL locks band 3.
     - medium
     - Every N's band comes from the cold start with the RTL, the window from a vcwin run at the
       corner, and the noise runs at the cold start's band for N = 16. The bench refuses figures
       taken at any other band.
     - ``model`` at five corners; pytest ``test_lock_points_refused_away_from_the_cold_start``
     - The bench reports every figure at the cold start's bands (at tt 1, 2, 3, 4 and 5 for N =
       12 to 20) and at vcwin's measured window (−152.5 and +150.3 mV at tt); the model's own
       search, printed beside, differs at tt, N = 18 (band 3) and fs, N = 14 (band 2), where a
       band 4 % fast counts one edge more or less by phase (ci-clone-6). The refusal is tested in
       pytest (ci-clone-6).
   * - R44
     - Jitter was 54 to 82 ps against 15 ps, set by the master chain's flicker noise.
     - high
     - The oscillator's redesign for jitter (master-chain devices ten times the W·L, diodes 1:1
       with the starving devices, longer starving NMOS, a larger ring) follows the rest of the
       specification.
     - ``model`` at five corners
     - Pending with its three recorded attempts: 37.4 to 68.1 ps after R34 (ci-clone-6).

Review of the drawn oscillator, the flow and the crossings
----------------------------------------------------------

Found on the tree landed after the drawn oscillator and the logic's flow, by a clean-clone CI run,
cold starts on transistors at three corners outside CI, and three readers who had no part in the
design (the analog cells at the corner crossings, the jitter budget, and the logic with its flow).
R60 to R63 came from a further reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R45
     - Both pumps passed their output current through an NMOS gated by EN whose source was the
       output. At ss, 1.71 V, −40 °C cp_prop's UP fell away 20 mV above the ring's own ISUM, and
       the reference diode's drain at 0.39 V against the copies' 0.83 V gave −7 % UP/DN mismatch.
     - high
     - EN acts in the switch drivers, with no device in the output's path; cp_prop's reference
       branch is held at ISUM's own voltage by a replica.
     - ``cp_prop_iv`` and ``cp_int_iv`` at five corners and ss_cold
     - Pending. A re-gating with a servoed reference matched UP and DN within 0.05 % at the five
       corners and the crossings, but left the bands bench's window sweep unreadable at −40 °C
       and doubled the whole deck's run time, so it was not landed (pumps-regate, ci-clone-12).
   * - R46
     - cgate's synchroniser regenerates for about 1.5 CK periods; an EN rise bisected onto the
       first latch's critical instant gave a first GCK phase of 34.4 % (ss) and 20.9 % (ss,
       passives low).
     - high
     - lvt PMOS in the latch pairs and one more stage; the bisected case in the duty row's bench.
     - ``duty`` with the bisected EN rise; ``cgate_glitch`` at the crossings
     - Pending (the repairs at the crossings).
   * - R47
     - The ring moves about 225 MHz/V with its supply; a 1.80 to 1.71 V step while locked gave a
       3.5 ns phase excursion.
     - medium
     - Longer starving and master devices, and the project's own row of at most 100 MHz/V.
     - ``supply`` at tt
     - Pending (the bench is part of the repairs at the crossings).
   * - R48
     - vi's and vcwin's input pairs (pfet at L = 0.15) leave their tails no headroom at ss,
       1.71 V, −40 °C: vi's linearity error 9.43 %, vcwin's thresholds +133.6 and −170.7 mV;
       vcwin's output inverters sit near mid-rail at ff, 1.71 V, 125 °C.
     - high
     - lvt input pairs at L = 0.35 in vi and vcwin; vcwin's output through an NMOS stage with a
       current-source load.
     - ``vi_iv`` and ``vcwin_thr`` at five corners and the crossings
     - vi met: linearity error 1.05 to 2.24 % at the five corners and 1.18 % at ss_cold
       (vi-lvt). vcwin pending (the repairs at the crossings).
   * - R49
     - The PFD's reset pulse reads 256.4 ps (UP, ss) and 141.8 ps (DN, ff): FB from divm rises
       in 106 ps against REF's 50 ps, and two PMOS-driven edges in the reset path spread the delay.
     - medium
     - Identical input buffers for REF and FB inside the cell; the delay on NMOS-driven edges.
     - ``pfd_reset`` at five corners and the crossings
     - Pending (the repairs at the crossings).
   * - R50
     - The bias unit current leaves ±15 % with the passives crossed; the kit's resistor corner
       alone moves it by ±15.2 %. BIAS_OK stays high for about 14 µs after a core collapse.
     - medium
     - The ±15 % budget is withdrawn; band overlap and bandwidth are checked with the real bias
       cell at the crossings; BIAS_OK follows the unfiltered core.
     - ``bands`` at the crossings; ``bias_start`` with the core pulled down
     - Pending (the repairs at the crossings). Band overlap holds 2 bands at every crossing
       (crossings-bands).
   * - R51
     - The bias cell's and the pumps' random mismatch were never simulated.
     - medium
     - Short fixed-seed mismatch runs of ``bias_start`` and ``spur`` at tt.
     - ``bias_start`` and ``spur`` with mismatch samples
     - Pending (the repairs at the crossings).
   * - R52
     - With the diodes 1:1 and I_SUM unchanged the master chain still gives 13 to 15 ps at ff,
       since the NB diode's noise is common to the three stages.
     - high
     - The I_SUM side doubled, the NB diode and master long, the NBIAS sinks at L = 8.
     - ``model`` at five corners on the new extraction; the PB and NB steps at ff
     - Pending. The landed ring measured device by device (noise-landed); a fourth resize
       attempt held the jitter near 12 ps but not the range (osc-resize-probe).
   * - R53
     - flow_setup −0.555 ns: the reference-loss detector's capture on FB's falling edge feeds
       decisions on the next rising edge, half an FB period.
     - high
     - Every decision registered a whole FB period after the capture; prop_en from a register.
     - ``flow`` at both library corners; cocotb reference-loss cases
     - Pending (the logic's timing and mode changes).
   * - R54
     - A self-test start while busy, or a retry after DEADREF, reads an earlier run's DONE.
     - high
     - The request and its completion as a 2-bit Gray count.
     - cocotb cases
     - Pending (the logic's timing and mode changes).
   * - R55
     - Windows alternating good and bad let the lock count wrap, with no LOCK_FAIL.
     - high
     - The timeout tests the count at or past its limit.
     - cocotb case
     - Pending (the logic's timing and mode changes).
   * - R56
     - The band override's enable is read in two states, BOVR is not read twice, and M's
       synchroniser resets to 0.
     - medium
     - The override decided once per start, BOVR read twice, M's synchroniser reset to 6.
     - cocotb cases
     - Pending (the logic's timing and mode changes).
   * - R57
     - A trial band slower than REF needs two blank FB intervals to flag a reference loss (5.6
       periods at 0.74 × REF).
     - medium
     - The miss counted against the trial band's own expected FB interval.
     - cocotb case
     - Pending (the logic's timing and mode changes).
   * - R58
     - CI took 91 minutes and 422 CPU-minutes on a machine with cores 2.4 times slower.
     - medium
     - The whole CI within 200 CPU-minutes, each bench's CPU-minutes printed, the deck under 500
       MOSFETs.
     - ``/usr/bin/time`` on a clean-clone CI run
     - Pending.
   * - R59
     - A 1.80 to 1.71 V supply step while locked drops LOCK through two wide windows, and the
       output gate closes.
     - high
     - In lock a phase loss needs wide pulses in about eight windows in a row; the gate closes
       only on a count failure or a reference loss.
     - cocotb case with the model through the step
     - Pending (the logic's timing and mode changes).
   * - R60
     - Stage starving NMOS at L = 2 either loads VN with more than the ring node's capacitance
       (mid-rail stall at ff, 125 °C) or leaves band 15 under 1.1 GHz at ss, −40 °C.
     - high
     - Stage starving devices at L = 0.5 to 1 with VP and VN at most a quarter of the ring
       node's capacitance; the flicker taken out of the NB diode and the master.
     - ``bands`` and ``osc_bands`` on the new extraction
     - Pending: in the fourth attempt starving devices at L = 0.5 either stalled the ring at
       ff, 125 °C or left band 15 under 1.1 GHz at ss, −40 °C (osc-resize-probe).
   * - R61
     - bands and osc_bands count CK 2 ns after each step; with a 4 to 10 ns lag the spans read
       49 to 77 % of their true value.
     - high
     - Each point from its own operating point, or six fitted lags before counting.
     - ``bands`` and ``osc_bands`` at every corner and temperature
     - bands and osc_bands run each point as a transient of its own from its operating point.
       On the landed extraction least_bands holds at 2 at tt, ss and ff, and with 20 pF added on
       ISUM (a 3.2 ns lag at band 0) the new benches read within 0.01 % of the unloaded ring
       while the old ones read up to 9.5 % low (ring-lag).
   * - R62
     - 50 ns plateaus in the fit's ring run would add about 138 CPU-minutes to CI.
     - medium
     - Plateaus from their own operating points; the lag fitted once per corner at band 8.
     - CPU-minutes of ``model`` and of CI
     - The fit's ring runs start each plateau from its own operating point and fit the lag
       once per corner at band 8: 915 simulated ns at tt against 960, the model bench 8.4
       against 7.2 CPU-minutes at tt on a loaded machine; the bands bench costs 13 to 41 % more
       (ring-lag).
   * - R63
     - With ISUM lagging 7 to 10 ns a 15 to 0 band step settles in 51 to 71 ns against 40 ns.
     - high
     - ISUM's lag at band 0, ss held within 3 ns by the master's gate area and length.
     - ``band_step`` at tt, ss and ff on the new extraction
     - Pending with the oscillator's resize.
   * - R64
     - A running ring never parked: the clear path pulled E only to 1.0 V.
     - high
     - Clear gated by X1 and CK, stronger SB inverter, keepers and ENB inverter.
     - ``osc_park``, tt, ss, ff, −40 and 125 °C
     - Met (park-after).
   * - R65
     - Standby at the park's critical instant cuts a CLKOUT phase.
     - high
     - Park request latch; narrowed the aperture, not closed.
     - ``park_aperture``, six conditions, stepped past the instant
     - Unmet: at N = 20, 9.86 % (tt), 11.71 % (ss), 37.69 % (ff, 125 °C), a late park at ss, −40 °C (extracted, ci-clone-17).

Drawing the oscillator
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D1
     - Without its 18.3 fF wire-load capacitors the ring ran 2.5 times faster, and the compact
       drawn ring carries only about 5 fF of effective wire a node: band 0 at VREF ran at
       1035 MHz at tt, so 600 and 700 MHz lay below every band.
     - high
     - A 2 µm MIM timing capacitor on each ring node, in its own row; the DAC step at 28 µA.
     - ``osc_tune`` at tt; ``bands`` at five corners, −40 and 125 °C; ``osc_bands`` at tt, ss
       and ff, −40 and 125 °C
     - Met: band 0 at VREF 560.4 MHz at tt (osc-tune); 2 bands for every output at every corner and temperature (ci-clone-9); osc_band_overlap 2 (ci-clone-9).
   * - D2
     - The layout had each inverter's ring node in the middle diffusion and VP or VN outside, the
       reverse of the schematic; at ff, 125 °C below about 110 µA the ring's midpoint became a
       stable point and band 0 read 0 MHz.
     - high
     - The starved node in the middle diffusion, with metal 1 only at its channel end.
     - ``bands`` and ``osc_bands`` at ff, 125 °C; netlist variants (run osc-ff125)
     - Met: band 0 runs at ff, 125 °C; osc_band_overlap 3 there (ci-clone-9).
   * - D3
     - CK's high phase fell to 41 % at ss, 125 °C, since X2 rises slower than it falls, and
       CLKOUT's shortest phase to 36.8 % in the duty bench's mismatch runs.
     - high
     - The CK buffer's first NMOS at 1.05 µm, which moves its threshold below VDD/2.
     - ``duty``, 20 mismatch samples at each of five corners
     - Met: least phase 42.68 % (ss, sample 18) against 40 % (ci-clone-9).
   * - D4
     - The self-test faults of the oscillator patched its schematic only, while the rows
       simulate the extraction of an unchanged layout.
     - medium
     - Each patch makes the same slip in the schematic and in the layout script.
     - ``stuck_oscillator`` and ``wrong_band`` faults (selftest_clean)
     - Caught: both faults raise a self-test flag (ci-clone-9).
   * - D5
     - The drawn block had no slip of its own among the faults.
     - medium
     - ``ring_stage_miswired``: the stage-3 NMOS inverter's gate on X1 in the layout script.
     - LVS in ``signoff run signoff/osc.toml``
     - Caught by LVS (ci-clone-9).
   * - D6
     - The block's own band bench with one fixed vi window, the span inside every corner's,
       gave 1 band at every corner (43 µA against a step near 29 µA), and its operating point
       left the park latch and the ring at their midpoints.
     - medium
     - vi's window taken at the bench's own corner and temperature; the operating point parked.
     - ``osc_bands`` at tt, ss and ff, −40 and 125 °C
     - Met: 2 bands at tt, ss and ff at −40 and 125 °C, 3 at ff, 125 °C (ci-clone-9).

Runs
----

Each run is made from the project's root after the netlists and the logic are built. Figures
marked model come from the loop model fitted in the same run, and the cocotb cases drive the
logic alone. Every other figure comes from the schematic of the blocks, with the oscillator
simulated from its extracted layout from ci-clone-9 on.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - Command
   * - park-aperture-fine
     - ``signoff sim signoff/yelring.toml park_aperture --corner ss --at temp=125`` on the cells
       and layout of commit 9804e84 with the bench of the commit after it
   * - park-before, park-after
     - ``signoff sim signoff/yelring.toml osc_park --corner tt,ss,ff --at temp=-40,125 -j 6`` at
       commits ab12ed4 and f26ed6d
   * - ci-clone-9
     - ``bash .ci/run`` in a clean clone of commit 9cab439 with an empty HOME, ending in SIGNOFF
       PASS for osc with its layout fault caught and SIGNOFF OPEN for yelring with 8 of 8 faults
       caught
   * - noise-landed
     - ``python3 -m model.noise --by-device`` on the landed extraction at ff (band 2, VC − VREF
       −43.56 mV, loop 1.574 MHz) and tt (band 3, −3.977 mV, 2.303 MHz), the lock points and
       bandwidths of the model bench at those corners, with signoff's corner headers
   * - osc-resize-probe
     - size tables of the oscillator drawn with ``make layout`` and extracted, each checked with
       ``signoff run signoff/osc.toml --only drc,lvs`` or extracted unchecked; ``python3 -m
       model.noise`` with a 2 MHz stand-in loop; ngspice transients of the cell with the bias cell
       and vi at VREF; ISUM's AC pole at ss, 125 °C, band 0
   * - vi-lvt
     - ``signoff sim signoff/yelring.toml vi_iv --corner tt,ss,ff,sf,fs`` and ``signoff sim
       benches/crossings.toml vi_iv --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high`` with the
       lvt input pair
   * - ci-clone-13
     - ``bash .ci/run`` in a clean clone of commit 7b85e55 with an empty HOME (vi's lvt pair, the
       ring benches from their own operating points, the landed pumps): pytest 261 passed and
       SIGNOFF PASS for osc; the figures quoted from it are those of its model and bands benches
   * - ci-clone-12
     - ``bash .ci/run`` in a clean clone of commit 14195e2 (the re-gated pumps) with an empty
       HOME: pytest 261 passed and SIGNOFF PASS for osc; stopped during the sign-off of yelring
       once its bands bench had read least_bands 0 at −40 °C at tt, ss, sf and fs
   * - ring-lag
     - ``signoff sim signoff/yelring.toml bands --corner tt,ss,ff``, the same for ``model`` and
       ``signoff sim signoff/osc.toml osc_bands``, before and after the benches that start each
       point from its own operating point, and the same on copies of the extracted ring with 5
       and 20 pF added on ISUM
   * - pumps-regate
     - ``signoff sim signoff/yelring.toml cp_prop_iv cp_int_iv --corner tt,ss,ff,sf,fs`` and
       ``signoff sim benches/crossings.toml cp_prop_iv cp_int_iv --corner
       ss_cold,ff_hot_low,ss_rc_low,ff_rc_high`` with EN in the switch drivers and the servoed
       reference branch; ``pump_track`` at tt and ``spur`` at the five corners
   * - osc-tune
     - ``signoff sim signoff/yelring.toml osc_tune --corner tt`` on the extracted oscillator
   * - osc-ff125
     - ``signoff sim signoff/yelring.toml osc_tune`` at ff, 125 °C on the extracted oscillator,
       and ngspice outside signoff on netlist variants of it (no wire capacitance, the ring started
       at its midpoint, the CK buffer's first NMOS resized) at ff, 125 °C and at ss
   * - ci-clone-6
     - ``bash .ci/run`` in a clean clone of commit ea3266c with an empty HOME (make test: pytest
       beside ``signoff run``), ending in SIGNOFF OPEN with 8 of 8 faults caught
   * - ci-clone-5
     - ``bash .ci/run`` in a clean clone of commit 34456dd with an empty HOME, ending in SIGNOFF
       OPEN with 8 of 8 faults caught; its figures are those of ci-clone-6, and it took 54.8 wall
       minutes and 241.8 CPU-minutes before the fit's vcwin and pulse runs were cut
   * - loads-corners
     - ``signoff sim signoff/yelring.toml BENCH --corner tt,ss,ff,sf,fs -j 3`` for pfd_reset,
       bands and duty, and at tt for osc_tune, spur, band_step and pump_track and the model bench,
       on a clean clone of 53cc4f2 (before) and on commits 90e9b43 to 2b81c46 (after the benches'
       real edges and loads)
   * - pumps-tt
     - ``signoff sim signoff/yelring.toml cp_int_iv cp_prop_iv pump_track --corner tt`` at commit
       34456dd
   * - logic-refgap
     - ``signoff sim signoff/yelring.toml logic`` at commit 20eca30, and outside the sign-off 384
       runs of the cocotb bench with REF gaps of 20 to 300 ns at N = 20 (not committed)
   * - step-offset-10
     - outside signoff: ``python3 benches/pll.py step --corner tt`` at commit 088b068, with VC 10
       mV below the lock point and CK's lumped 30 fF still in the fit's decks
   * - step-corners-5
     - ``signoff sim signoff/yelring.toml step --corner tt,ss,ff -j 3`` with VC 30 mV below the
       lock point and the benches' real edges and loads, the pulse fit's cases from −0.2 to +0.4
       ns (commits 09f3ec6 and 2ebe4a6)
   * - step-corners-6
     - as step-corners-5 with pulse cases up to ±2 ns and one straight line fitted over them
       (commit af2c26d)
   * - step-corners-7
     - as step-corners-5 with the pulse fit of long-pulse gains and a table of the charge left
       (commit 9089887); its tt run is the replay case
   * - pulse-long
     - outside signoff: ``blocks.pump_pulses`` at step-corners-5's lock points at tt, ss and ff,
       with cases at 0, ±20 ps, 0.1, 0.4, −0.2, ±1 and ±2 ns, and with the cases the fit now
       takes; the replays refit both pumps from them against step-corners-5's transistor runs
   * - pulse-dense
     - outside signoff: ``blocks.pump_pulses`` at the same lock points with cases at ±10, ±30,
       ±60, ±100 and ±150 ps
   * - ring-plateaus
     - outside signoff: ``blocks.ring`` at tt, band 1, with plateaus at VREF, +3.54 µA, the step's
       start VC, −5.39 µA, VREF again, −32.5 µA and −2.70 µA
   * - model-tt-search
     - ``signoff sim signoff/yelring.toml model --corner tt`` at commit 088b068 with the logic of
       1c3486a: the model's own search refused at N = 18
   * - model-tt-oldfit
     - ``signoff sim signoff/yelring.toml model --corner tt`` at commit 210ac53, with the pulse
       fit of before
   * - model-corners-table
     - ``signoff sim signoff/yelring.toml model --corner tt,ss,ff,sf,fs -j 3`` at commit 9089887's
       fit
   * - pump-scale
     - outside signoff: ``model.fit.fit`` at five corners at commit 9089887, with α and β·α scaled
       in the fitted tables (6/7 and 1, 6/7 and 2/3, 6/7 and 0.85, 0.8 and 0.8) and the bandwidth
       and peaking at the cold start's bands of model-corners-table
   * - cold-tt-refgap
     - ``signoff sim signoff/yelring.toml loop --corner tt`` with the logic of 20eca30 and the
       stronger pumps and real edges (7.125 µs, as in ci-clone-6)
   * - ci-clone-3
     - ``bash .ci/run`` in a clean clone of commit f0ead57 with an empty HOME, on an 8-core
       machine about 2.5 times as fast per simulated µs as ci-clone-2's
   * - ci-clone-2
     - ``bash .ci/run`` in a clean clone of commit c4d1154 with an empty HOME
   * - slope-landed
     - bands at five corners and pump_track, model, band_step and spur at tt, ss and ff, with a
       band-boosted vi put in ``cells/vi`` for the runs and taken out after
   * - slope-whole
     - ``signoff sim signoff/yelring.toml step --corner tt,ss,ff -j 3`` and ``loop --corner tt``
       with the same vi
   * - step-corners
     - ``signoff sim signoff/yelring.toml step --corner tt,ss,ff -j 3`` with the step run over
       4 µs and a ring cycle over 94
   * - signoff-run
     - ``signoff run signoff/yelring.toml`` at commit 9d5eef0, with the step run over 2 µs (report
       in ``build/signoff/yelring/report.json``)
   * - step-tt-4us
     - ``signoff sim signoff/yelring.toml step --corner tt``, with the step run over 4 µs (the
       bench before its span was cut to 2 µs)
   * - loop-tt-before-xtrtol
     - ``signoff sim signoff/yelring.toml loop --corner tt``, before xtrtol=7 was set in the loop
       deck
   * - power-tt
     - ``signoff sim signoff/yelring.toml power --corner tt``, with the power window fixed
   * - blocks-tt
     - ``signoff sim signoff/yelring.toml BENCH --corner tt`` for every block bench (bias_start,
       osc_tune, pump_track, pfd_reset, divm_fmax, cgate_glitch and the others)
   * - cgate corners
     - ``signoff sim signoff/yelring.toml cgate_glitch --corner tt,ss,ff,sf,fs``
   * - divider corners
     - ``signoff sim signoff/yelring.toml BENCH --corner tt,ss,ff,sf,fs`` for ``div2_fmax``,
       ``divm_fmax`` and ``div16_fmax``
   * - hold corners
     - ``signoff sim signoff/yelring.toml hold_preset --corner tt,ss,ff,sf,fs`` and the same with
       ``--at temp=-40,125``
