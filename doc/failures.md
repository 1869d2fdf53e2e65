# yelring: design failures

Each failure met while designing, with its cause and its fix, newest last within each part.

## Behavioural loop and benches

- **Behavioural ring never parked.** The first stand-in of the ring was a quadrature oscillator
  of B-sources, parked by pulling its state to (1, 0) once the phase reached a window near CK's
  low middle. The pull, acting while the phase still turned, shrank the orbit below the window's
  edge, so the ring ran on with STBY_N low; at DC its amplitude control also had a second
  equilibrium at x = −0.11. Fix: the stand-in is an XSPICE `d_osc` controlled by I_SUM, gated by
  a flip-flop that takes STBY_N on the oscillator's falling edge (spice/behavioural/osc.spice).
- **Behavioural divider never toggled.** In the stand-in div2 the flip-flop's digital output was
  named `q` and the cell's port `Q`: SPICE names ignore case, so the two were one net and the
  event-driven output could not drive it. FB never rose, the band search kept every bit (band 15)
  and VC ran to the rail. Fix: digital nets of the stand-ins have names of their own (`dq`, `dnq`).
- **Loop bench ran past LOCK.** `stop when v(lock) > {vdd/2}` in the deck's control block was
  never true, since brace expressions are evaluated in the netlist only; the run went on to its
  stop time. Fix: the bench script writes the number (benches/pll.py).
- **Behavioural ring deaf to the proportional pump.** XSPICE `d_osc` samples its control only
  now and then, so a 0.35 ns pulse of 66 µA into ISUM moved the next period by 0.16 ps instead of
  about 90 ps. The behavioural loop limit-cycled at ±0.35 ns and never met the pulse-width lock
  rule. Fix: the stand-in integrates its phase on a node (1 nF charged by f × 1 nA) and squares it
  through sin() and an adc_bridge; one pulse now moves the edge by about 100 ps.
- **Loop stand-in of the cocotb bench too slow.** It woke every 2 ns and watched seven outputs
  (3 µs of simulated time per CPU-second). Fix: it wakes on its own edges and the two pump
  enables, with a 10 ns bound (12 µs per CPU-second).
- **Spur bench charge noisy.** ngspice's default charge tolerance gave ±0.3 fC of noise on the
  charge a cycle. Fix: reltol 3e-4 and chgtol 1e-18 in the pump runs.
- **Duty bench ran the ring fast.** Taking the lowest band at or above 1 GHz ran the ring up to
  11 % fast, and band steps with the gate open added 10 % more: 60 of 100 runs fell under 40 %
  against a nominal 1 ns. Fix: the ring is set to 1 GHz with the current, and the band steps with
  the gate closed, as the sequencer does.
- **ngspice measures miss a crossing within one time step of their start.** Fix: the searches
  start half a period early.
- **bands: a PWL source altered between runs kept its old DC value** in later DC sweeps, so I_SUM
  read 0.37 V off. Fix: I_SUM from each transient's operating point and vi's measured current.
- **bands: DC sweeps with the bias cell need gmin stepping at every point** (68 s a window
  sweep). Fix: the window from a 1 µs ramp of the pump outputs with the ring parked, one per band.
- **bands: window read too narrow.** A band change mid-ramp left NCTL settling. Fix: one ramp a
  band.
- **bands: two bands read 20 % high.** A time mask counted one edge before the first measured
  edge. Fix: counting starts at the first measured edge.
- **band_step: "timestep too small".** A fixed 20 ps step landed on a bit source's breakpoint at
  140 ns. Fix: 19 ps.

- **The fit's block runs took most of CI's CPU.** Each corner's fit took about 3 CPU-minutes, 80 s
  of it the ring per band at 15 ps steps and 40 s the PFD at 5 ps, and the model, hold, self-test
  and step benches and their planted faults fit 30 times. Fix: 20 ps and 10 ps. At tt the fitted
  ring frequencies moved by at most 0.16 %, the PFD's reset width by 0.4 % and the pulse gains by
  under 0.01 % (run fit-steps), and a fit takes about 2 minutes.

## bias

- **FAST bypass as a lone NMOS.** At ss and fs, −40 °C, the ≈ 0.88 V NBIAS node sat at the
  switch's threshold, so NBIAS lagged, BIAS_OK never rose and the unit gave 6.6 µA. Fix: a
  transmission gate, W = 4 µm each side.
- **BIAS_OK from a tap on the VREF resistor.** It rose 9 ns after EN on the start-up overshoot and
  was dragged by the VREF filter capacitor. Fix: a replica bias unit on NBIAS into a resistor.
- **Start-up device at L = 8 µm.** It overpowered the amplifier: VREF overshot to 0.745 V and the
  supply current reached ≈ 100 µA. Fix: L = 16 µm.
- **Amplifier enlarged to W = 4, L = 4 for lower offset.** The core loop stopped working (BIAS_OK
  never rose at tt). Fix: back to W = 2, L = 2, and the offset's weight cut by a third with 24
  emitters instead of 8.
- **24 emitters cost phase margin.** A current kick into the PMOS gates overshot 40 to 65 %. Fix: a
  0.5 pF MIM from the gates to VDD; overshoot 8 % at ff −40 °C, none at tt.
- **VREF filter at 53 kHz.** VREF carried 21 nV/√Hz at 1 MHz. Fix: 20 kHz, with the VREF source
  doubled and its resistor halved so VREF still settles during FAST.
- **BIAS_OK trip at 67.7 % (fs, 125 °C).** The detecting inverter's threshold rose with
  temperature. Fix: a weak long PMOS in it, threshold 0.68 to 0.70 V.

## Logic

- **A second miss from one capture.** The first reference-loss detector ANDed a flag registered
  on FB's rising edge with the current comparison, so a single FB interval without a REF edge
  raised LOR half an FB period later (seen at 2.28 periods, with a healthy reference). Fix: the
  hold is registered from two consecutive captures.
- **Two-bit count aliased.** An FB interval holding four REF edges read as "no change", and the
  next empty interval gave a false LOR. Fix: a three-bit Gray count of REF edges, which reads up to
  seven edges an interval as a change (the second review's case 2 asked for two bits).
- **Yosys refused the standby flip-flop.** `read_slang` rejects a flip-flop with both an
  asynchronous set and reset. Fix: `run_ok`, one asynchronous clear and a synchronous set.
- **vlnggen named the library `.so`.** With only `.sv` sources it takes no base name. Fix: rtl/rtl.mk
  copies it to its own name and checks that it exists.
- **d_cosim failed silently.** A missing library only warns; every output stays 0 and ngspice exits
  0. Fix: the generated model file includes a marker by absolute path, so a missing or moved build
  stops ngspice; the loop bench also treats "failed to load" in the log as a failed run.
- **cocotb bench races.** The gate-rule check read LOCK in the same delta as the gate (fixed with
  ReadOnly), and pins written in the same step as RST_N made a delta pulse (RST_N is written
  first). In ngspice's control language `>` in `let` is a redirection: `gt` is used.
- **Demo deck wrote PWDATA one bit off.** The write read 0x2C, so M = 12 was refused and M_ERR
  read back. Fix: the deck's bit order; the refusal itself was shown working through d_cosim.
- **Planted logic slip gave the sign-off no figure.** With the one-bit toggle the loop never
  locked in the reference-loss cases, and the logic bench stopped with a non-zero exit on the
  unmeasured reference-loss figure, and again when its own planted run met a copy that already
  carried the patch: logic_tests had no value, so the fault was not caught. Fix: a figure that
  cannot be measured is left out with its cases on stderr (its row has no value and fails), the
  others are printed, and a planted patch that no longer applies counts as not caught. On the
  slip the bench now prints failures = 8 (logic bench on a patched copy, and the fault in
  signoff-run).

- **Reference gap in the search read as a fast band.** A fixed count of blank FB intervals
  outside lock (six, or four) left REF gaps of 4 to 7 reference periods unseen. A gap inside a
  trial window added up to five FB edges to its count, and a gap just before the first window
  left the count synchroniser's stale base inside it, so a slow band 8 read as fast and the search
  ended in NO_BAND at N = 20 with band 12 fitting. A count of four also tripped in the no-band
  case, where band 8 runs at 4.1 times REF. Fix: with the pumps off, a miss is a run of blank
  intervals longer than twice the band's own recent runs plus two (at most six), two in a row for
  a band slower than REF, and the ring's release waits eight reference cycles so that the
  detector has learned band 8 before the first trial (cocotb cases of a 1 µs gap and of short
  gaps in the search at N = 20, run logic-refgap).
- **Reference-loss detector missed setup by 0.94 ns in the OpenROAD flow.** It captures the REF
  Gray count on FB's falling edge and learned the search's run lengths on the rising edge, so the
  compare, the run-length limit and the learning shared half an FB period (2.5 ns at the fastest
  FB, slow library corner, 5 % derate). Fix: the learning and the search miss are registered on
  the falling edge from the interval captured one edge before, with a falling-edge copy of
  run_armed, and only the pumps-on miss stays on the rising edge, so reference_loss is unchanged
  at 3.386 periods (logic bench, run logic-refloss2). The enables' SDC was then set out by
  launch edge (runs flow-helper to flow-sdc5).
- **The flow stopped at once under `make test`.** CI's make runs its targets with -j3, and the
  stock flow's make took over its jobserver and flags and found no rule for its own floorplan
  SDC (run ci-clone-11). Fix: `flow/run.sh` clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEFILES
  before it calls the flow (run flow-undermake).

## vi, cp_int, cp_prop, hold, vcwin

- **vi: I0 was 37 µA, not 50.** The short pair's drains sat at very different voltages (one at VSS,
  one at ISUM). Fix: the dumped side's drain goes into a three-master-unit diode near ISUM's
  voltage; I0 = 48.4 µA.
- **Pump enable pass too weak at the top of the range.** W = 2, L = 0.5 lost 13 % of UP at
  VC = 0.8 V; at ss cp_prop's W = 10 lost a third at ISUM = 0.9 V. Fix: W = 8 (cp_int), 30 (cp_prop).
- **cp_prop UP took 3.4 ns to reach 90 %.** The long source's gate charge kicked the PMOS mirror
  gate at every switch edge. Fix: L = 0.5 and a 1.8 pF MIM on that gate: 0.2 ns.
- **Wide pump switches (W = 40) left ≈ 12 fC a pulse** on their inner nodes. Fix: W = 16, with an
  always-on copy in the reference branch so the switch drop is the same for UP and DN.
- **hold: 26.5 mV preset offset.** The L = 0.15 pair and a W = 8 mirror had unequal drain
  voltages. Fix: L = 0.2 pair, W = 40, L = 1 mirror: 3.8 mV.
- **hold: VC drifted 4 to 8 nA for microseconds after PRESET fell.** Fix: pull-downs that shut
  the buffer's mirror gate and bias at once: 0.12 nA.
- **hold: the preset bias resistor read 38.5 kΩ in the model where the symbol's formula gave
  30 kΩ** (the xhigh_po formula reads ≈ 25 % low). Fix: sized from a simulated value.
- **vcwin drew 33 µA with EN = 0** through the pulled-up comparator node. Fix: a switch under
  both mirrors: 0.5 nA.
- **vcwin thresholds +158 / −161 mV with 30 kΩ.** Fix: 28.5 kΩ: +150.5 / −152.8 mV.
- **cp_prop UP switch too wide.** At W = 24 it left about 6 fC more charge on its inner node at
  each opening. Fix: W = 12.
- **cp_prop slow to turn on.** With nothing holding its mirror gate, the source at L = 0.5 took
  660 ps to reach 90 %. Fix: a 1.8 pF MIM from that gate to VDD, about 30 times the source's gate
  (210 ps).
- **Tuning slope at the slow corner 0.65 of its tt value at 1 GHz (not landed).** The ring's
  K_ico and vi's gm both fall at ss, and ss needs band 9 (−40 °C) and 6 (125 °C) for 1 GHz where
  tt uses bands 6 and 4: 254 against 390 MHz/V at −40 °C and 265 against 385 MHz/V at 125 °C
  (bands, run slope-base). Tried: vi's gain grows with the band code. Bit k steers 2^k units of
  (I0 − I5)/8 into ISUM, a tail copy less a copy of the dumped side, so the current at VREF does
  not move and the tail diode's noise cancels in the boost. One of the four output fingers is
  dumped (gm × 0.75 at band 0) and its 12.5 µA comes back from a long tail copy. The slope became
  510 against 591 MHz/V at −40 °C (0.86) and 387 against 471 MHz/V at 125 °C (0.82), with band
  overlap, the pump window and band 15 at VREF (1276 MHz at ss, −40 °C) unchanged or better and
  band_step at 28, 35 and 25 ns (run slope-landed). Not landed, because the rows it serves lost
  margin: peaking rose to 1.40 dB at ff, N = 20 (1.23 dB before, limit 1.5), vi drew 0.91 mW
  against 0.26 mW, the whole transistor cold start at tt locked one window later (7.705 against
  6.725 µs), model_agreement at ff rose to 16.6 % (9.6 % before), and the 35 added MOSFETs took
  the step runs to 20.9 to 24.8 minutes and the cold start to 25.4 minutes on a loaded machine
  (run slope-whole, against 16.3 to 18.0 and 16.2 minutes in step-corners and cold-tt-base).
- **Band boost with a larger degeneration resistor doubled vi's jitter (not landed).** A boost of
  0.2 a code step with the resistor raised to 10.7 kΩ (gm × 0.55 at band 0) and L = 0.5 mirrors
  gave slope ratios of 0.92 and 0.85 and 1.14 dB of peaking at tt, but vi's jitter was 13.8 ps
  against 6.9 ps (model, tt, run slope-v1). With 1/6 a step, 8.5 kΩ and L = 1 mirrors it was 9.2
  ps (run slope-v2). The larger resistor refers the tails' noise to VC in proportion, 20 to 26 %
  more in .noise over 1 kHz to 100 MHz. The later variants kept 4.2 kΩ and lowered gm by dumping
  a finger instead.
- **bands read a ring period short after a VC step (run slope-v1, not fixed).** At ff, 125 °C the
  bench gave band 3 at the window's top as 935 MHz against 1008 MHz at VREF, so least_bands fell
  to 1. A plain transient of the same point runs at 1.31 GHz, and the bench's log shows five
  rising edges in the segment but four counted between its first and last. The committed vi and
  the later variants do not hit it, but the bench's edge count can misread a point.
- **Boost copies switched at their drains kicked the tail diode.** band_step 15 to 0 settled in 44
  ns at tt against 40 (28.4 ns before, runs slope-v3b and slope-base), and 42 ns with switches a
  quarter the size (slope-v3c). Cutting a copy's drain moves its channel charge onto pb, which
  with the copies holds about 15 pF. Steered copies, never cut, gave 27.6 ns (slope-v3d).
- **NMOS pass for the tail copies had no drive at ss, −40 °C.** Passing near ISUM's 0.79 V at a
  1.71 V gate, the switch let the copy's drain rise to 1.68 V, and band 15 at VREF lost 58 µA
  (1170 against 1264 MHz, run slope-v3d). A PMOS pass on the inverted bit, as in the band DAC,
  mended it (slope-v3h).
- **Boost mirrors raised vi's jitter 13 %.** 7.8 against 6.9 ps at tt, N = 16, in band 2 where gm
  equals its old value (model, run slope-v3b). Most of vi's noise in the loop's band comes from
  the tail diode and its NBIAS mirror. With the tail diode at 200 µA (20 bias units into 16 tail
  units) its noise reaches ISUM a quarter as large: 5.4 ps at tt, 5.6 ps at ss and 6.9 ps at ff
  (runs slope-v3g and slope-landed).

## div2, divm, div16

- **divm FB stuck low.** In the first netlist the FB inverter drove an inner net, not the FB port.
  Fix: the inverter drives FB, and the last latch reads FB.
- **TSPC dip.** With the evaluate NMOS as wide as the n-latch NMOS, outputs that stay high dipped
  at each CK rise (to 0.18 V and 0.74 V); one of them also feeds FB's inverter. Fix: evaluate
  0.84 µm against n-latch 0.42 µm, and the first stage's tap network 1.5 µm with a 2 µm foot.
- **Divider bench too slow.** 22 divm instances in one transient ran over 10 minutes: clocks that
  are not synchronised keep the time step small for every device. Fix: one instance, run case
  after case from the control block (≈ 100 s).
- **Duty read too low** from sampled levels (57.143 % against 57.191 %). Fix: interpolated
  crossing times.
- **Divider benches did not check the rating.** div16's case sat at the old 1.6 GHz, div2 and divm
  had none, and all three took their clock from an ideal source. Fix: each bench clocks the cell
  through a copy of its real driver and checks the ratio at the top band times 1.3 (2.1 GHz on CK,
  1.05 GHz at divm's input); every divider passes at the five corners.

## osc

- **Starving devices as master units on ISUM.** At the master's current density their drain
  capacitance matched the ring node's: the starving rails held charge, the ring ran at partial
  swing, f was flat or non-monotonic in I_SUM, and the duty was 60 to 80 %. Fix: small dense
  starving units (W = 0.5 and 1, L = 0.3) on their own diodes.
- **Ring stuck at mid-rail** (ff, 125 °C, I_SUM ≤ 100 µA): all three nodes sat near 1 V, a stable
  DC point; a 100 µA kick died away. Cause: switches strong against the starving current, NMOS
  starving units not dense enough. Fix: 20 fF MIM timing capacitors and NMOS starving units at
  W = 0.5: the ring swings rail to rail at I_SUM = 30 µA at tt, ss and ff, −40 and 125 °C.
- **Park latch never parked** (first version: cleared when two nodes were low, through three PMOS
  in series into the enable, which reached only 0.4 V). Fix: an NMOS clear path in the window where
  X1 and X2 are both high, and a separate inverter for the enable.
- **Sized on a draft netlist without drain and source areas.** With xschem's areas band 15 fell
  from 1184 to 1127 MHz. Fix: switches widened (5 / 12.5 µm), 33 PMOS starving units a stage, then
  the wire load and DAC recalibrated on the xschem netlist.
- **One master unit feeding the starving diodes.** The ring's kick through the starving gates moved
  their bias and f settled 2.5 % low over 20 ns after each start. Fix: three master units.
- **osc bench measure failed at ss, −40 °C:** band 0's lowest setting ran below 364 MHz, so 45 ns
  held fewer than 16 rising edges. Fix: band 0 runs for 70 ns.
- **Whole deck stopped at 75 ns with "timestep too small".** With a largest step of exactly 20 ps
  (N = 20: 50 steps a cycle) a step landed on the reference source's breakpoint at 75 ns and
  ngspice's step collapsed to 1e-23 s, whichever block was behavioural; 10, 25 and 33 ps ran.
  Fix: the loop bench takes a ring cycle over 47, printed to three digits. A ring cycle over any
  whole number divides 5 ns at N = 12 and 20, so it is the rounding that keeps whole steps off the
  reference's edges. The reset pin's PWL also had two equal time points from a four-digit format;
  now in ns.
- **Ring too slow at the slow corner, too fast at the bottom at the fast one (first-cut ring).**
  At ss band 15 reached 981 MHz at 125 °C and 852 MHz at −40 °C, the switches and 20 fF timing
  capacitors setting the speed; at ff band 1 at the window's low edge ran at 659 MHz. Fix: no
  timing capacitors (each node keeps its 18.3 fF wire load), 12.5 µm and 5 µm two-finger
  switches, and a DAC of 40 µA plus 30 µA a band (was 85 plus 21): band 15 at VREF reaches
  1274 MHz at ss, −40 °C, and 600 MHz lies in bands 0 and 1 at ff, 125 °C.
- **Ring stalled at mid-rail without timing capacitors** (ff, 125 °C, 100 µA; ff, −40 °C with lvt
  switches). VP and VN held as much capacitance as the ring node. Fix: fingered starving devices
  and two-finger switches with the inner node on the shared middle diffusion; no lvt devices.
- **Weak starving bias let the ring pump PB and NB.** With three master units into single-unit
  diodes the frequency at low current followed the ring's own kicks, not I_SUM. Fix: ten units
  into four-finger diodes.
- **Band DAC switched at its mirror gates (first cut).** A bit turning on pulled up to 3 pF of gate
  down to the 20 µA diode, and at ss the ring sat near 500 MHz for 0.25 µs and settled to 884 MHz
  after 0.7 µs. A current-steering DAC settled in 8 ns but burned every off bit's current (about
  0.5 mW). Fix: a series PMOS in each bit's drain, the gate left on PD: 33 ns at ss.
- **Jitter 57 to 85 ps on the ring with speed headroom (second attempt, landed).** The master
  chain's flicker noise gave 53 to 80 ps of it (model bench, signoff-run): the NB diode (W = 5.5,
  L = 0.3) and the I_SUM mirror into PB carry 0.4 I_SUM into diodes that the stages copy three
  times, so their noise reaches the ring multiplied. The NMOS starving devices' flicker set most
  of the ring's own 17 to 24 ps. With the loop at 2 MHz the same ring still gives 46 ps at tt and
  59 ps at ff (run jitter-probe).
- **Third attempt, not landed: 12 to 16 ps with the loop at 2 MHz** (run jitter-probe, netlist
  variants of osc). Starving diodes at 1:1 with their stages, the NB diode and NMOS starving
  devices at L = 1 and the I_SUM mirrors at L = 2 gave 20.4 ps at tt (877 MHz) and 27.7 ps at ff
  (1054 MHz). With every ring device and the starving chain doubled as well (2.4 I_SUM into PB)
  and 55 fF on each ring node, the osc cell drew 2.4 mA against 0.97 mA (tt, band 3, 150 µA into
  ISUM) and gave 11.4 ps at tt, 9.8 ps at ss and 13.6 ps at ff (master chain 6.6 to 9.1, band DAC
  4.8 to 6.4, vi 2.4 to 4.1, ring 4.8 to 6.5); NMOS starving devices at L = 0.5 gave 12.3 to 15.6
  ps. Not landed: the 85 large I_SUM mirror units lag the ring 1.4 to 4.1 ns behind a current step
  (0.33 to 0.89 ns before), too long for the fit's 8 ns plateaus (band 0's K_ico read negative at
  ss, −40 °C); band 15 at VREF fell to 1122 MHz at ss, −40 °C (at least 1.1 GHz asked) and its
  slope from 1.5 to 1.0 MHz/µA; wider NMOS starving devices (W = 48 and 64), tried for the top
  band, left too few ring edges to fit at ff, 125 °C; and both pumps must rise by about 1.6 for 2
  MHz. The thin margin at ff (1.4 ps) also asks for the I_SUM side (vi, band DAC, pumps) at about
  twice its current, since its mirror (XM0), the DAC's reference mirror and vi are the largest
  terms left.
- **The master chain measured device by device on the drawn ring** (run noise-landed). At ff,
  band 2, near 800 MHz, 1 µA into NB moves the ring by 9.63 MHz and 1 µA into PB by −8.94 MHz,
  against a K_ico of 3.50 MHz/µA, so NB weighs 1.08 times PB, not the 1.6 of the hand estimate
  (0.89 at tt, band 3). With a stand-in loop at the model bench's 1.574 MHz the master chain gives
  67.0 ps at ff: the NB diode 56.2 ps, the I_SUM mirror XM1 29.1, the ISUM diode XM0 18.1, the
  NB source XM3 9.2 and the PB diode XM2 8.7 ps. Under the bench's own fitted loop the same
  sources give 61.6, 31.9, 19.8, 10.0 and 9.6 ps. The I_SUM mirrors thus carry about 1.35 times
  their estimate, so the 7 ps budget asks as much of XM0 and XM1 as of the NB diode.
- **Fourth attempt, not landed: the ring and its mirrors resized from the layout's size table**
  (run osc-resize-probe: size tables drawn by `make layout` and extracted, with the DAC at twice
  its current; jitter from `python3 -m model.noise` with a 2 MHz
  stand-in loop; frequency from a transient of the cell with the bias cell and vi at VREF; ISUM's
  lag from its AC pole at band 0, ss, 125 °C). None holds the range and the jitter together:

  | Variant | band 15, ss, −40 °C | band 0, ff, 125 °C, 1.71 V | jitter near 800 MHz, ff and tt | ISUM lag |
  |---|---|---|---|---|
  | landed ring | 1149 MHz | runs (ci-clone-9) | 57.3 ps (ff, band 2) | 0.34 ns |
  | ring doubled, starving devices at L = 0.5, master and I_SUM mirror 240/2 and 300/2 | 883 MHz | stalls at mid-rail | 14.7 ps (ff, band 4), 11.9 ps (tt) | |
  | as above with stage NMOS 30/0.5 and stage PMOS 70/0.35 | 893 MHz | 524 MHz | | |
  | as above with stage NMOS 40/0.5 | 1086 MHz | stalls | | |
  | ring doubled, starving devices at L = 0.3, 36 and 66 µm | 1126 MHz | 518 MHz | 18.0 ps (ff, band 3) | 2.95 ns |
  | as above, master 200/2, NB diode 180/3, vi doubled | 1112 MHz | 616 MHz | 19.6 ps (ff), 16.1 ps (tt) | 2.14 ns |
  | ring doubled, lvt starving devices and diodes at L = 0.5, vi doubled | 952 MHz | 772 MHz | 12.9 ps (ff, band 3), 11.1 ps (tt) | 2.43 ns |
  | lvt starving devices and diodes at L = 0.5 at half that width (stage 33/0.5 and 20/0.5, NB diode 80/2, NB branch 1:1), lvt inverter NMOS, inverters 20/0.15 and 8/0.15, 1.5 µm timing capacitors, master 104/3, I_SUM mirror 130/3, DAC base 40/1 with its diode and sink doubled, vi doubled | 1149 MHz | 523 MHz, 600 MHz in bands 0 and 1 | 14.6 ps (ff, band 2), 12.4 ps (tt, band 3) | 2.96 ns |

  Starving devices at L = 0.3 keep the range, but the ring then needs less current a MHz (K_ico
  2.37 MHz/µA at ff against 1.69 at L = 0.5), so the master chain reads 12.8 ps. At L = 0.5 the
  stage PMOS needs about 100 µm for the top band at ss, −40 °C, and VP then carries about 40 % of
  the ring node, which stalls the ring at ff, 125 °C (D2). lvt starving devices cut the ring's own
  term from about 10 to 5.3 ps and hold the jitter near 12 ps, but compress the tuning range
  across corners (952 MHz at the top at ss, −40 °C, 772 MHz at the bottom at ff, 125 °C), which
  the DAC's fixed step, bound by vi's window, cannot widen. At ff the master chain's largest terms
  are then XM0 and XM1 (5.6 and 5.1 ps at L = 2, whose area the 3 ns lag bounds) and the DAC's
  NBIAS sink (4.6 ps at L = 2). Narrower lvt starving devices, lvt inverter NMOS and a smaller
  DAC base widen the range again (the last row, the best of 25 variants, clean in DRC and LVS,
  2.66 mA for the cell with bias and vi at 1068 MHz, tt). Its jitter is still over the 12 ps aimed
  at: at ff the master chain gives 10.4 to 11.1 ps (XM0 6.2, XM1 5.8, NB diode 4.3, NB source 4.1,
  PB diode 3.8 ps), the pumps, still sized for the landed master, 6.2, and vi 4.8 ps, since these
  rings reach 800 MHz at ff with about 250 µA of I_SUM. The NB branch at two stage units gives
  0.6 ps less for 0.5 mA more. Lighter starving devices raise the top band only until VP sits about
  60 mV under VDD at ss, −40 °C; from there wider ones stall the ring. Next to try: the master at
  L = 3.5 up to the 3 ns lag, the NB diode at L = 4, a smaller DAC base with more timing
  capacitance, the NBIAS sinks at L = 8, and the pumps' mirror units moved onto the new master.
- **Early sizing ran without the kit's compatibility mode.** Without `set ngbehavior=hsa` ring
  frequencies read a few to 20 % off, and a DAC was sized for the wrong range. Fix: every run
  uses signoff's start-up file, and runs outside signoff get the same one.
- **The drawn ring ran at twice its schematic's speed.** The schematic's 18.3 fF wire-load
  capacitors had been two thirds of each ring node's capacitance, while the compact drawn ring
  carries 12 to 20 fF of wire of which only about 5 fF acts as load: band 0 at VREF ran at
  1035 MHz and band 8 at 1848 MHz at tt (osc_tune, run layout-first), against 573 and 1320 MHz
  before. A first placement with the latch and CK buffer rows between the ring's rows also ran
  each node through three long channels, with 20 fF between neighbouring ring nodes and 9 fF
  from X1 to CK. Fix: the ring in four rows around one gate channel, the latch and buffer after
  stage 3, and a MIM timing capacitor on each node in its own row.
- **The drawn ring stopped at low current at ff, 125 °C** (bands: band 0 read 0 MHz over the
  whole window, and in osc_bands bands 0 and 1). The layout had the ring node in the middle
  diffusion of each inverter and the starved node VP or VN in the two outer ones, the reverse of
  the schematic, so VP and VN carried 10.7 and 5.7 fF of diffusion and metal. At I_SUM under
  about 110 µA the ring's midpoint was then a stable point: started at it, a ring of extracted
  devices without any wire capacitance stayed there, and from park it decayed into it in 40 ns
  (netlist variants in run osc-ff125). Fix: the inverters drawn as the schematic has them, with
  the starved node in the middle; VP, VN and N2 strips keep metal 1 only at their channel end;
  the timing capacitors went from 2.4 to 2.0 µm to win back the speed. The ring then swings rail
  to rail at I_SUM = 60 µA at ff, 125 °C.
- **X1 shorted to ENB in the first drawn latch.** The latch's PMOS and NMOS on one column had
  different gates, and their gate drops met in the shared gate channel. LVS found it. Fix: the
  NMOS row's order changed so that each column's two devices share their gate.
- **"No room for contacts" in the GDS.** Tap rings of devices of different heights overlapped in
  slivers where Magic could place no cut. Fix: every tap ring spans its row's full height.
- **osc_bands at least 1 band at every corner with one fixed window.** The span inside every
  corner's window (20.3 to 63.4 µA) is 43 µA against a DAC step near 29 µA, so most outputs lay
  in one band. Fix: the bench takes vi's window at its own corner and temperature (the span
  inside every band's window in the bands bench, run osc-window). At ss, −40 °C 800 MHz still lay
  in band 6 alone, 7 MHz short: the window of 60.6 µA held barely two steps of 30 µA. Fix: the DAC
  step went to 28 µA.
- **osc_bands' operating point left the park latch and the ring at their midpoints.** With ideal
  bench sources the solver settled E, ENB and the ring nodes near mid-rail with STBY_N low, and
  the ring then sat there after STBY_N rose. Fix: the bench sets the operating point parked, as
  the chip is once STBY_N has been low.
- **CLKOUT's shortest phase 36.8 % at ss on the drawn ring** (duty, 8 of 100 runs under 40 %,
  run signoff-drawn). X2, stage 2's output, rises through two PMOS in series and falls through
  one NMOS, and with the timing capacitor its rise is the slower edge, so the CK buffer's first
  inverter, switching near VDD/2, cut CK's high phase to 41 % at ss, 125 °C. Fix: that inverter's
  NMOS at 1.05 µm (was 0.84), which puts CK at 48.6 % at ss, 125 °C, 50.5 % at tt and 53.2 % at
  ff, −40 °C (netlist variants in run osc-ff125); the duty bench's worst is then 42.68 %.
- **duty's map run missed CK's eighth rise.** The drawn ring restarts 0.93 ns after STBY_N (0.57
  ns for the schematic with wire loads), and 8.6 ns no longer held eight rises at 1 GHz in some
  mismatch samples. Fix: the map run lasts 10 ns.
- **The cold start on transistors failed at its first time step** ("timestep too small, initial
  timepoint"). With the ring unpowered the park latch holds either state, and the operating point
  of the extracted cell left it running with the ring near 0.26 V. Fix: the loop deck starts its
  operating point parked, as STBY_N low leaves it.
- **The noise bench's current steps left four cycles to count.** Each step held nine ring cycles,
  five of them for settling; at ff and sf the step into a ring node slowed the drawn ring enough
  that a segment held three edges. Fix: eleven cycles a step.
- **The self-test's oscillator faults patched only the schematic,** while every row simulates the
  extraction of the layout, which the patch left whole. Fix: each patch makes the same slip in
  the schematic and in the layout script, whose LVS then still matches.
- **A running ring did not park in standby** (osc_park, run park-before). With STBY_N
  low CK ran on at every band, corner and temperature but band 0 at ff, 125 °C, reaching 102 to
  105 % of VDD, and the cell drew 1.72 to 2.36 times its parked current. Cause: the clear path,
  three W = 1 NMOS gated by SB, X1 and X2, conducts only while X1 and X2 are both high, about one
  stage delay of slow ramps, and pulled E to about 1.0 V, above ENB's threshold; the keeper
  restored it each cycle. Attempts, as edits of the extracted netlist (run park-probe): the stack
  at W = 2 still ran on; at W = 4 it parked, but its gates on X1 and X2 slowed the ring by 4 %;
  the third device gated by CK in place of X2 (a sharp gate, and a window longer by the CK
  buffer's delay) parked at W = 1 with under twice E's capacitance in hand, and at W = 2 with
  20 fF more on E. Drawn at W = 2 with CK also gating the high keeper, it parked at the six
  conditions, but the phase row read 23.3 % at ff, 125 °C and 27.5 % at tt, 125 °C (run
  park-ck2): at band 15 a STBY_N fall three tenths of a period into the cycle met the window
  while SB, from a 0.84 / 0.42 µm inverter, was still rising, E stopped near 0.5 V, and the weak
  keepers left ENB half up while X2 rose, so CK's last high phase was cut short. Fix: the SB
  inverter at 4 / 2 µm, the set PMOS, both keepers and the high keeper's X1 and CK devices at
  4 µm, the ENB inverter at 8 / 4 µm (run park-after). With STBY_N's fall swept over one period
  in 40 steps at ff, 125 °C, band 15, no phase fell under 45 %; swept over the critical fortieth
  in 100 steps, phases under 40 % (down to 13 %) remain over 0.26 to 0.51 ps of STBY_N timing
  (run park-aperture), against 2.2 ps before the keepers were widened; a second latch stage would
  close it (pending list). Over the sixteen bands at the six conditions the ring runs 0.9 % slower
  (band 0, tt, −40 °C) to 0.1 % faster than before (extracted layout, park-before against
  park-after).
- **osc_park stopped at REF's edges at a crossing** (ff, 1.89 V, −40 °C, passives high, run
  crossings-park): with a largest step of 16 ps, 1250 steps make REF's 20 ns period, a step landed
  on an edge's breakpoint and ngspice's step collapsed. Fix: steps of at most 15.7 ps (run
  crossings-park2). At ss, 1.71 V, −40 °C with passives low the deck still stops in its first
  0.1 ns in 18 of its 30 runs, at vcwin's input stage with EN low, so that crossing gives no park
  figure; the sign-off's corners run clean.
- **The cold start failed at its first time step again** on the mended park latch ("timestep too
  small, initial timepoint", loop at tt, run ci-clone-14). The operating point was parked and
  sound; the step failed at vcwin's input stage, whose tail source floats while EN is low, and the
  same deck passed without KLU, without the park latch's nodeset or with another largest step.
  Fix: the loop deck's operating point also starts vcwin's tail source at VSS (run loop-nodeset,
  whole deck with the extracted oscillator: lock at 7.125 µs at tt, power 3.158 mW).
- **A standby at the park latch's critical instant could cut a CK phase on CLKOUT** (reported at
  ss, 125 °C, N = 20: CLKOUT's last high phase 27 % with 10 ps steps, 21 % with 2 ps steps, over
  about 5 fs of STBY_N timing). The park latch cleared E straight from STBY_N's complement inside
  its clear window (X1 and CK high), so a fall at the window's end left E part-cleared; a late
  park then stretched one CK low phase and cut the next high one, with the output gate still open
  (it closes at its second CK fall). The bench built for it (park_aperture: STBY_N and GATE
  together, bisected to under 5 fs onto the instant at which the park moves a cycle) read
  45.11 % on that latch at ss, 125 °C, N = 20 (run park-aperture-before): in these runs the
  latch resolves high at the bisected instant, stretching CK's next low phase by about 0.2 ns,
  and the hang stops growing below a few fs; 10 and 5 ps steps, tighter tolerances, gear
  integration, VC held for 1000 MHz and STBY_N without its 200 Ω gave 45.6 to 47.1 %, and 2 ps
  steps 45.97 % over the 24 runs made before that run was stopped, so the reported miss is not
  reproduced by the project's bench. Fix: a park request latch, PR, takes
  STBY_N only while CK is low and drives the park latch in STBY_N's place; its window closes as
  CK rises, half a period before the park latch's, and STBY_N's rise still clears PR and sets E
  at once. Attempts on the way (extracted layout, osc_park at the six conditions): PR through two
  inverters put the park latch's input inside its window at band 15 (tt, −40 °C), which half
  cleared E and cut a phase; a request window of X1 high and CK low vanished at 1.5 GHz, where CK
  runs in phase with X1; a window gated by CKB loaded CKB, which then swung only 0.05 to 1.3 V at
  1.9 GHz (ff, −40 °C), so parks came 2.2 periods after STBY_N (CK 82 % of VDD two periods on).
  With PR's PMOS stack on CK: CK parked at most 0.415 % of VDD, shortest phase around a park
  44.59 %, restart 0.96 to 1.48 ns (run park-request), and park_aperture 43.74 to 48.23 % at tt,
  ss and ff, −40 and 125 °C (run park-aperture-after).
- **The parked operating point failed with the park request latch.** With nodesets on E alone the
  solver settled E high with the ring at its midpoint (tt, −40 °C, band 13), or gmin and source
  stepping failed and the run started from a wrong bias (band 1). Fix: the decks that start
  parked hold E, PR and X2 at their parked levels for the operating point (.ic).
- **osc_park stalled at the end of STBY_N's rise** at ss, −40 °C, band 10 (timestep 2e-23 s, run
  park-request): the corner fell a few ulp from a time step; the same run with a pwl source
  stalled alike. Fix: STBY_N's corners on a 0.1 ps grid; a rerun at another step inside the deck
  was dropped, since the sign-off rightly fails a run whose log holds the stall.
- **A standby just past the park's critical instant still cuts a CLKOUT phase** (reported at ss,
  1.71 V, 125 °C, N = 20, band 9: 6.3 % at 0.321 fs past the instant, 5.9 % with 2 ps steps, under
  40 % over about 0.28 fs of STBY_N timing). PR's set path, two PMOS in series, has PR at only
  1.37 V when CK rises and closes it; PRB's light inverter leaves the high keeper nearly off, the
  low keeper pulls PR down and E's fall couples into PR through about 6 fF of wiring, so PR hangs
  between 1.17 and 1.4 V for about 0.65 ns. The park latch's clear window opens as X1 rises,
  within about 0.1 period of CK's rise, so it acts on a request still moving: E hangs part-cleared,
  CK's next low phase stretches and the high phase after it, which ends at cgate's second CK fall,
  is cut. park_aperture missed it twice over: it read phases only at the bisected instant, and it
  wrote the fall's time through alterparam, which prints six significant digits, 0.1 ps at 10 ns,
  so its bracket under 5 fs was computed in the control loop and never simulated (ngspice's meas
  results carry seven digits as well, 10 fs at 10 ns). Bench fix: the edge times are DC source
  voltages altered in double precision and shaped by B-sources, so a run needs no reset; the fall
  is bisected to under 0.01 fs, stepped at 0.02 to 5 fs on both sides of the instant, then
  refined around the shortest phase: CLKOUT's shortest phase reads 11.71 % at ss, 125 °C, N = 20,
  band 9, 0.453 fs past the instant (run park-aperture-fine, extracted layout); the clean-clone
  run gives 9.86 % at tt, 125 °C and 37.69 % at ff, 125 °C, and at ss, −40 °C a park about four
  periods after STBY_N (ci-clone-17). Attempts at the
  circuit, none landed: (1) a master latch on CK's fall ahead of PR, so PR moves only while CK is
  low: it adds a CK cycle of latency, CK is still high two periods after STBY_N (osc_park_ck
  102.4 to 104.2 % of VDD against 10 %, current ratio 1.84 to 1.88, tt at −40 and 125 °C,
  schematic, run park-master); (2) PR's window also closed by CKE, CKB inverted on a light load,
  with a third PMOS in the set path and a second low keeper: CKE's 14 fF of wiring made it lag CK,
  the three-PMOS path set PR 0.4 ns late, and in some runs the ring ran on through standby
  (osc_park_ck 101.6 to 104.1 %, current ratio 1.80 to 2.11 at the six conditions, extracted
  layout, run park-cke), and
  the longer gate channel took band 4 at ss, −40 °C below 700 MHz (698.4 MHz), so osc_band_overlap
  read 1; (3) PR's inverter and high keeper doubled (M60 W = 4, M61 W = 2, M57 W = 4) and E's
  track moved off PR's (6.2 to 3.0 fF between them): 18.57 % at 0.375 fs past the instant (ss,
  125 °C, N = 20, extracted layout, run park-sizing), with osc_park and the band overlap held. The waveform of the
  latch of before (run park-aperture-wave) shows why sizing is not enough: PR, set through two
  PMOS in series, reaches only 1.35 V as CK rises; the window opens 0.1 ns later with PR between
  1.18 and 1.5 V, E falls only to 0.66 V before the window closes, and E and ENB then hang near
  0.8 V for about 0.45 ns while X2 starts to rise, so the run latch's hang follows the request's;
  (4) with (3)'s sizes, the park latch driven from PRD, a second inverter on PRB, so E's swing
  stays off PR: osc_park held on the extracted layout (CK 0.27 % of VDD, current ratio 1.011,
  phase 44.50 %), but E's
  partial clear then spans a wider range of request times, 2.38 % at 1.81 fs past the instant
  (ss, 125 °C, N = 20, extracted layout, run park-prd); drawn mid-row it lengthened X1's and X2's tracks and band 4
  at ss, −40 °C topped out at 695.7 MHz (overlap 1), and at the row's end with the timing MIMs at
  1.97 µm the overlap held (702.8 MHz), not run further. Open: the run latch decides as its
  window closes, about 0.2 period before X2's rise, so its own hang reaches CLKOUT; a window that
  closes well before X2's rise, or a run latch that regenerates inside its window, is not yet
  drawn. The miss stands in the pending list with its figure.

## pfd, cgate, obuf

- **cgate: keeper fed from the slave's output.** At CK's fall the keeper still saw the old slave
  value and flipped the first master. Fix: a local latch inverter and a long keeper.
- **cgate: keepers at L = 0.3 too strong.** With EN and CK low the operating point held the gate
  open. Fix: keepers at L = 1.
- **cgate: dynamic second slave.** A clear late in the low phase left Q2 half-discharged through
  the high phase: the bench found a runt at one of 16 phases. Fix: a static second slave, its
  decision separated from the output by a delayed copy of CK.
- **cgate: a direct ratioed clear of Q2B** (tried) widened the window and gave a 21 % runt;
  removed.
- **cgate: second slave with stacked clocked feedback** regenerated too slowly (near 0.9 V for
  over 100 ps), a 0.66 V glitch. Fix: an always-on cross-coupled pair with NMOS set and reset
  stacks.
- **cgate: the output NOR loading Q2B** slowed the one-sided write; both nodes were low at CK's rise
  and GCK glitched to 0.66 V. Fix: a buffer (QX) between them.
- **cgate: delayed-clock inverter at L = 0.5.** Unequal edges gave GCK a 38 % high phase; at ss the
  delay (250 ps) left too little time to write the second slave and the gate never opened. Fix:
  L = 0.25 with widths for equal edges.
- **obuf: rise 112 ps at tt** (limit of its contract 100 ps). Fix: last stage 9 / 26 µm.
- **pfd: reset delay 249 ps at tt** (ss 325, ff 198). Fix: stronger reset PMOS, output NMOS, NAND
  and delay inverters: 192 ps at tt, 153 (ff) to 249 ps (ss).
- **Runs at ss and ff died when the logic was rebuilt under them.** rtl/rtl.mk copied the new
  co-simulation library over the old file, which two running ngspice processes had mapped; one
  stopped on an illegal instruction, the other was interrupted. Fix: the library is written to a
  temporary name and renamed into place, so a running simulation keeps its own copy.
- **cgate: short GCK phase at a critical EN edge.** The asynchronous clear (EN low while CK low)
  wrote the gating latch inside its open window, so EN falling about 210 ps before CK's rise left
  the latch balanced as CK rose and one high phase came out 37 to 44 % long. Fix: EN passes two
  flip-flops on CK's falling edge both ways, and the clear acts only once CK has been low longer
  than any running low phase (a timer of 3 to 9 ns).
- **cgate: master 2 could not be written high.** Its L = 1 keeper carried about 50 µA and held the
  node at 0.68 to 0.92 V, so the gate closed only through the racing clear. Fix: latches without
  keepers, cross-coupled pairs written by NMOS stacks.
- **cgate: clocked-feedback latches resolved slowly** (60 to 100 ps at ss), and EN falling skipped
  master 1 through its asynchronous set, leaving runts in a 0.15 ps window at ss. Fix: master 1
  samples EN both ways, and the pairs are unstacked, written by 1.5 µm stacks with 0.84 µm PMOS.
- **cgate: gating window too short.** From the delayed clock's fall to CK's rise there were
  168 ps at ss and 1.6 GHz, too little to write the pair, and the first pulse after opening was
  32 %. Fix: GCK = CK and Q2, the latch open for the whole low phase.
- **pfd: reset too slow with the pulse-width replicas.** Their load on UP and DN put the reset at
  256 ps at ss. Fix: the reset path resized (reset PMOS 3 µm, output NMOS 1.9 µm, NAND NMOS
  1.5 µm); 151 to 248 ps over the corners.
- **pfd_reset bench read long.** A 20 ps step overstated the reset by 2.6 ps, and at ss the cell
  powered up with DN high. Fix: 5 ps steps, and REF and FB rise together once before the cases.
- **obuf: CLKOUT high phase 47.8 % at ss behind the gate.** Fix: stage 1's PMOS at 0.9 µm.

- **PFD reset delay outside 150 to 250 ps with real edges.** With FB from divm's own output stage
  (106 ps from 10 to 90 % at tt into the logic's 5 fF) and REF through 200 ohm with 50 ps edges,
  the FB flip-flop fires 14 to 30 ps after the REF one at equal mid-supply crossings, so the two
  pulses split: UP 197.0 and DN 176.8 ps at tt, UP 256.4 ps at ss and DN 141.8 ps at ff (run
  loads-corners). On the ideal edges of before they were 191.3 ps at tt and 151.3 to 247.6 ps over
  the corners, with 1.3 and 2.4 ps to spare. Not mended: it stands on the pending list. The
  model's pulse fit takes each case's charge as this PFD gives it, so the loop figures carry the
  split.
- **pfd_reset's flag bisect stopped on a vanishing step.** At fs the DNL bisect aborted with
  "Timestep too small" at 28.297 ns, where REF's edge corner fell on the catch resolving at its
  threshold; the same REF time 0.4 ps either side passed. Fix: the bisect runs at up to 5 ps
  steps, as the case runs do.

- **spur's lock search on the extracted oscillator.** The secant search for the FB delay with zero
  net integral-pump charge ran away at ff to 617 ps with 14 fC still left, and the bench printed a
  spur of −∞ beside its error (ci-clone-8). A false-position search inside a fixed
  bracket of ±20 ps then found no sign change at ss and fs, whose lock points lie at 54 and 50 ps
  (run spur-fix2). Fix: the bracket starts at ±20 ps and walks out, doubling, towards the root
  its ends point at; inside it, false position with the stale end's charge halved, until the charge
  is within 0.02 fC or the bracket 0.05 ps wide, 16 runs at most, and no figure is printed
  otherwise. All five corners converge (run spur-fix), and with the DN source doubled the search
  walks out to 346 ps at tt (run spur-fault).

## Loop dynamics

- **Power run at N = 20 locked late, two bands off.** In the whole transistor deck with the band
  override (band 10, the measured 1002.5 MHz at VC = VREF), the logic applied the band and started
  the pumps in the same REF cycle. The ring took ≈ 0.2 µs to rise from band 0's current to
  band 10's while the PFD already counted: FB fell several cycles behind, the integral path wound
  VC up to VREF + 0.28 V, and the window check at 1.28 µs read ABOVE twice: the loop stepped to
  band 12 and locked only at 6.19 µs, with VC still falling. Fix (logic): the final band is applied
  with the loop open and VC preset for T_CLOSE = 8 REF cycles before the pumps start, and each
  one-band step opens the loop and presets VC again for T_STEP = 24 cycles; cocotb case
  `test_band_settled_before_pumps` (fails on the old logic, passes on the new).
- **The ring ran 6 % slow in the loop for tens of microseconds.** At lock the transistor loop sat
  at band 11 with VC = VREF + 0.09 V for 1000 MHz, where the ring alone gives 1061 MHz; with the
  logic replaced by sources the same deck ran at its bench frequency, and the pumps' pulses moved
  it by 0.3 % at most. Cause: the logic turned FAST off at BIAS_OK, which trips at ≈ 80 % of the
  current, so NBIAS's 11 kHz filter held a value 15 mV low (0.834 V against 0.852 V) and crept up
  with a 14 µs time constant; the band DAC's current, mirrored from NBIAS, was ≈ 8 % low. Fix
  (logic): FAST stays on through the VC preset and falls when the ring is released, as the
  architecture's order has it; cocotb case `test_fast_until_ring_release` (fails on the old
  logic, passes on the new).
- **Whole deck twice as slow as the first cut.** The cold start at tt took 76.6 minutes for 7.8
  µs, 9.8 minutes a simulated µs on 400 MOSFETs (run loop-tt-before-xtrtol of the datasheet), and
  CI 115 minutes. ngspice cuts trtol from 7 to 1 for the whole deck when XSPICE devices (the
  logic's bridges) are present. Fix: `xtrtol=7` in the loop deck, 29 % less CPU over the first 2.6
  µs; the free-running ring's edges drift 0.3 % apart between the two settings over 1.2 µs, which
  the loop absorbs. The cold start now takes 40.9 minutes (signoff-run). The deck without the
  logic (step, power) never had the cut.
- **A larger time step for the whole deck moved the step figures and saved little (not landed).**
  Both decks take nearly every point at their largest step (58855 points over the step run's
  2.03 µs at 35.5 ps), so that step, not ngspice's error control, sets their accuracy. At tt the
  step bench with a ring cycle over 37 and over 31 settled at 0.50 and 0.78 µs to 62.8 and 57.5
  ps, against 0.34 µs and 15.35 ps over 47 (runs tmax-37, tmax-31, tmax-47). Over 23 and 17 the
  loop slipped and never settled (tmax-23, tmax-17). The free ring ran 0.15, 0.31, 0.71 and 1.8 %
  slow, and each larger step took more iterations: the bench took 13.3 and 12.9 CPU-minutes
  against 14.2. Over the loop deck's first 2.6 µs, a ring cycle over 37, 31 and 17 kept the
  logic's events (BIAS_OK, ring release, three band steps) within 0.03 ns, but ran the ring 0.2
  to 1.3 % slow, for 10.0, 10.2 and 9.5 CPU-minutes against 11.5. Kept: a ring cycle over 47.
  Over 61 and 79 the step settled at 0.30 and 0.24 µs to −54.7 and −30.0 ps (tmax-61, and
  tmax-79 with the fit's finer steps), so the final error is set by the step size, not by the
  loop (see "Model's static phase offset of the wrong sign").
- **Device bypass for the whole deck (not landed).** Every MOSFET of the whole deck costs about
  the same CPU whether its block is switching or idle: over the loop deck's first 2.4 µs at tt,
  replacing div16 (48 MOSFETs, idle) by its stand-in saved 10 % and the six static analog cells
  (89) 29 % (runs prof-blocks). ngspice's `bypass=1`, which skips a device's evaluation within a
  time point while its voltages and currents stay inside the Newton tolerances, saved 19 % of the
  CPU there but moved BIAS_OK by 68 ns and the ring's release by 60 ns. The cold start at tt then
  locked one window later (7.745 against 6.725 µs, run cold-tt-bypass), and the 1 ns step at tt
  settled only after 2.88 µs to −73.1 ps, with model_agreement at 48 % against 18.2 % without it
  (run step-4us-bypass). Kept: no bypass.

- **Bandwidth spread wider than the window aimed at.** With both pumps about 1.45 times stronger
  (cp_prop 7 master units, cp_int 3) the model gave 2.12 MHz at tt, N = 16 on the pulse fit of
  before (run model-tt-oldfit), and 2.53 MHz once the fit covered long pulses and kept the charge
  near zero error as a table, with 1.77 (sf, N = 20) to 2.84 MHz (tt, N = 12) over the corners
  and N against the 1.6 to 2.5 MHz aimed at (ci-clone-6). The charge rises at 1.0 to 1.4 times
  the DC current within ±20 ps of zero error (run pulse-dense), so the small-signal gain follows
  the static phase error, which differs by corner (+1 ps at tt, −28 ps at ff in the model), and
  the bandwidth spreads 1.6 times against the window's 1.56. Recorded attempts: the stronger
  pumps (landed), and in the fitted tables α × 6/7 with β·α × 1 (2.19 MHz at tt, N = 16, 1.56 to
  2.45 MHz, peaking up to 1.37 dB) and with β·α × 2/3 (2.09 MHz, 1.47 to 2.35 MHz, 1.00 dB) (run
  pump-scale). Not mended: the rows' limits (1 to 5 MHz, 1.5 dB) hold with margin, and the
  window needs the pumps' near-zero slope and the PFD's split pulses mended first.

- **Benches with ideal edges and lumped loads, and pumps too weak for the bandwidth.** The first
  benches drove clocks with ideal edges and loaded CK with a lumped 20 or 30 fF, and the
  bandwidth at tt, N = 16 read 1.387 MHz against the 2 MHz aimed at. Fix: every clock and logic pin
  of a bench enters through 200 ohm with 50 ps edges, CK drives its real next stages, and both
  pumps mirror about 1.45 times the current they did. What moved is below, the figures before
  being those of ci-clone-3 or of the same benches on the tree before the change (run
  loads-corners, runs in the datasheet's table of runs).

| Figure | Before | After | Run |
|---|---|---|---|
| α, β·α over bands 0 to 15 (tt) | 0.192 to 0.174, 0.077 to 0.070 | 0.269 to 0.243, 0.116 to 0.105 | pumps-tt |
| bandwidth at tt, N = 16 (model) | 1.387 MHz | 2.529 MHz; 2.117 MHz with the pulse fit of before on the same pumps | ci-clone-6, model-tt-oldfit |
| bandwidth over corners and N (model) | 1.151 to 1.579 MHz | 1.768 to 2.844 MHz | ci-clone-6 |
| peaking, worst (model) | 1.232 dB | 1.084 dB | ci-clone-6 |
| ref_spur, worst | −46.2 dBc (ff) | −43.9 dBc (sf) | ci-clone-6 |
| hold step and drift (125 °C) | −0.47 to −0.97 %, at most 0.075 % | −0.55 to −1.12 %, at most 0.076 % | ci-clone-6 |
| reference_loss, logic's cases with each corner's α | 3.403 periods | 3.398 periods | ci-clone-6 |
| least_bands | 2 | 2 at every corner and temperature as before | ci-clone-6 |
| ring at VREF, bands 0 / 8 / 15 (osc_tune, tt) | 572.8 / 1319.7 / 1723.1 MHz | 572.7 / 1319.5 / 1723.4 MHz | loads-corners |
| K_ico at band 8 (model, tt) | 2.650 MHz/µA | 2.648 MHz/µA | loads-corners |
| min_phase_pct by corner (tt, ss, ff, sf, fs) | 47.27, 44.46, 44.43, 44.28, 45.18 % | 46.78, 45.61, 44.08, 43.99, 45.95 % | loads-corners, ci-clone-6 |
| PFD reset delay, UP / DN (tt, ss, ff, sf, fs) | 191.3, 247.5, 151.3, 191.2, 193.8 ps, both alike | 197.0 / 176.8, 256.4 / 226.1, 155.4 / 141.8, 197.8 / 177.5, 199.6 / 178.4 ps | loads-corners |
| band_step_settle at ss | 33.1 ns | 35.3 ns | ci-clone-6 |

FB from divm's own output stage rises in 106 ps (10 to 90 % at tt) into the logic's 5 fF, where
REF rises in about 50 ps, so the FB flip-flop of the PFD fires 14 to 30 ps later than the REF one
at equal mid-supply crossings. The reset delay leaves its 150 to 250 ps window at ss (UP) and ff
(DN), which stands on the pending list. The lighter real load on CK shortens the ring's restart
and lowers osc_tune's power, and the ring moves by under 0.1 % in every band.

## Loop model

- **Ring plateaus too short.** The ring follows a step into ISUM through its starving mirrors
  with about 2 ns of lag, so 4 to 8 ns plateaus read 0.4 to 2 % off and a one-lag fit left
  residuals of 7 mcycles. Fix: a two-lag fit of the edge phase across the plateaus, the last one
  held longer.
- **Current mapped to frequency before the lag.** Narrow pump pulses then saw the large-signal
  secant gain, and the edge-by-edge and z-domain bandwidths differed by 2 to 3 %. Fix: the model
  lags the current first and maps it to frequency after; the two now agree within 0.6 %.
- **PFD powered up with UP high at ff, 125 °C.** The first case saw only a falling edge and the
  hold bench failed. Fix: a clearing REF and FB pulse ahead of the measured cases.
- **Bandwidth read at −3 dB, not half power.** A first-order test read 0.24 % low. Fix: −3.01 dB.
- **DC sweeps of bias and osc together were slow.** Each point needed gmin stepping (about 0.3 s).
  Fix: sweeps at bands 0, 8 and 15 only, with each band's I_SUM read from its own ring run.
- **Jitter estimate 2.7 to 5.7 times the limit on the first-cut ring.** The ring's starving
  mirrors copy I_SUM through three small units (W = 0.5 to 1, L = 0.3) into 99 starving units, so
  their flicker noise reaches the ring multiplied; at tt and 1 MHz the NB diode alone gave
  −74.7 dBc/Hz against a budget of −98 dBc/Hz for ISUM sources.
- **Logic bench around the model too slow.** Waiting on all eleven logic outputs at once made a
  task per output at every wake, and the model read its curves through scipy one point at a
  time: 10 µs took about 5 s. Fix: one long-lived watcher per output, plain-list lookups and a
  cached next-event plan (about 1 s).
- **Band-step settling read as settled while still moving.** A slow tail judged against its own
  end value passed. Fix: the value at three quarters of the plateau is compared with the end; a
  step still moving is reported unmeasured.
- **No-band case never flagged.** The ring's scale was taken at the bottom of the VC table, which
  ran the ring 2.9 times too fast; the reference-loss detector then saw two FB intervals with no
  REF edge and the sequence looped through hold and restart. Fix: the scale at the window's edge.
- **Wrong-band fault drafted as bit 3 wired to B2.** At N = 16 the search still reached bands 1 to
  3 and the fault went unseen at tt and ff. Fix: bit 3 stuck on.
- **Model settled to no phase offset, the transistors to +92 ps** (step bench at tt outside the
  sign-off, before the pulse model, not rerun). The model's pumps delivered their DC current for
  exactly the width of each pulse, and the PFD's common reset pulse carried no charge, so the step
  figure was 32 %. Fix: a bench drives both pumps from the PFD at four phase errors (FB as divm
  gives it) and fits each side's pulse gain and the net charge of the reset pulse; the model
  applies them. At tt the gains are 0.85 to 0.91 and the reset charge is that of −40 ps of the
  proportional pump's current.
- **Step bench with breakpoints over every PFD pulse ran past its 40-minute time-out.** Forcing 20
  ps points across 1.6 ns of each reference period kept ngspice's step near 2 ps there. Fix: no
  breakpoints. The run over 4 µs then took 32.5 CPU-minutes at tt (run step-tt-4us), so the span
  was cut to 2 µs, since the step settles in 0.34 µs at tt. Over 4 µs model_agreement read 22.1 %
  at tt. The span is back at 4 µs, as the row defines it, since ci-clone-3's machine runs the
  whole deck about 2.5 times as fast (2.26 minutes a simulated µs for the cold start, run
  cold-tt-base).
- **Model's static phase offset of the wrong sign.** At tt the transistors settled to +15.4
  ps and the model to −20.3 ps (signoff-run). The transistor figure came from the step deck's time
  points. Its largest step is a 47th of a ring cycle (35.5 ps at N = 12), and REF's breakpoints
  restart the step sequence at each edge, so every period has the same points and the ends of the
  PFD's pulses fall between points 35.5 ps apart. The pump charge then depends on where FB lands
  among them, and the loop sticks where that error cancels the integral pump's own charge. At rest
  the tt loop's integral charge, read as C_i times VC's change over a period, was 0.25 fC below the
  fit's, and at ss the error stood on plateaus 28 to 36 ps apart (signoff-run). From one start near
  lock, 8.9 and 5 ps steps gave the fit's charge within 0.02 fC near zero error, while 35.5 ps stuck
  at +7 to +13 ps with 0.25 to 0.29 fC missing (offset-loop). The pulse bench gave the same charges
  with the hold cell as with VC's source, within 0.001 fC, and charges up to 0.5 fC off with a 35.5
  ps step (offset-pulses). The hold's 0.12 nA of leakage moves the balance by 0.3 ps. With the step
  at 8.9 ps the step runs took 38 and 40 CPU-minutes and read −55.3 ps at tt and −42.0 ps at ff over
  their last µs, against the model's −79.6 and −57.7 ps, at 19.5 and 16.9 % (step-fine). A smaller
  part is the fit's. Its zero is −16.5 ps, where cases at ±20 and ±40 ps put the pump's at −11.9 ps,
  since UP narrows by 9 ps as FB moves 20 ps early (offset-pulses). Refitted with cases at ±20 ps,
  the step figure is 7.9 % at tt and 13.6 % at ff against step-fine, and 11.6, 3.9 and 7.9 % at tt,
  ss and ff against signoff-run, where the model still ends 28 ps from the transistors at tt
  (offset-replay). Fix: the pulse fit takes cases at ±20 ps as well. Tightening ngspice's error
  control instead of the step (trtol = 1) took 20.0 and 22.9 CPU-minutes at tt and ff and settled
  to −6.5 and −11.4 ps (run trtol-1). Over 2 µs at tt with a ring cycle over 70, 94, 188 and 376
  the transistors settled to −97.8, −62.2, −58.5 and −56.7 ps and the model to −45.0, −58.1,
  −65.1 and −67.0 ps, the free ring ran at 599.74, 599.99, 600.19 and 600.24 MHz, and the step
  figure was 20.0, 8.8, 8.1 and 8.7 % (run step-converge). Fix: the step, power and free-run decks
  take a ring cycle over 94. On ci-clone-3's machine a 4 µs step run then takes 16 to 18
  CPU-minutes (run step-corners).
- **Model started from its own ring read 17.5 % at tt.** With no sample of the transistor run, the
  model's first FB periods differ from the transistors' by its ring table's error at the preset
  VC, 0.1 % (594.52 against 595.12 MHz at tt, run step-offset-10), and with VC at its lock point
  the 1 ns step's tail is set by that offset: 17.5 % on the recorded tt step of step-corners, and
  6 % once the start was moved by 0.52 mV (its equivalent) in a replay. Fix: the step starts with
  VC 30 mV below its lock point, so the start is 16 MHz off and set by the ring's slope rather
  than by its absolute frequency; the model's share of a 0.6 MHz error then falls from 9.9 to
  3.6 % (replays of the model against itself).
- **Ring's first plateau read slow.** Its few cycles after the ring's release read 0.17 % below the
  same VREF plateau held later in the run (618.17 against 619.20 MHz for band 1 at tt, run
  ring-plateaus), which tilted K_ico from the 3 % step by about 4 %. Fix: the VREF plateau comes
  again at the end of the run and shares its frequency with the first, and K_ico comes from a
  current step of each sign.
- **Ring deck stopped on a whole number of steps.** With six to eight plateaus the fit's ring run
  failed with "Timestep too small" at its stop time (evc#branch at 73 ns and beyond about 68 ns,
  at 20 ps steps). Fix: the run stops half a step later.
- **Pump gains fitted near zero error only.** The pulse cases ran from −0.2 to +0.4 ns, and the 10×
  weight on the cases within ±20 ps set the gains from the steepest part of the charge curve: at
  ss the integral pump's gains came out 1.10 (UP) and 1.16 (DN), where pulses of 1 and 2 ns give
  0.94 and 0.80 of the DC current (run pulse-long). In a phase step the pulses reach 2 ns, so the
  model's integral path pulled in too hard, and model_agreement read 13.6 % at ss (run
  step-corners-5). A straight line fitted over all the cases corrected the step (6.7, 6.4 and
  10.8 % at tt, ss and ff, run step-corners-6) but lowered the small-signal gain, since the charge
  rises at 1.0 to 1.4 times the DC current within ±20 ps of zero and near 0.9 beyond 0.4 ns
  (runs pulse-dense and pulse-long), so no line serves both. Fix: each side's gain is taken from
  the 1 and 2 ns cases, and what the gains leave of each case's charge is a table over the cycle's
  phase error, with cases at 0, ±20, ±60, ±150 and ±400 ps as well; the model adds it at each
  reset and takes its small-signal gains from the table's slope at the static phase error. The
  step then reads 5.1, 4.9 and 6.3 % in replays of step-corners-5's runs (run pulse-long).
- **Model's band search against the RTL's.** Searching for the fastest band not above the target
  put the bandwidth and noise at band 2 at tt, N = 16, 5 mV inside the window, where the RTL's
  count locks band 3. Counting as the sequencer does, at the middle of the count's phase, agreed
  at N = 12 to 20 at tt until the logic's start changed, and then read band 3 at N = 18 where the
  RTL kept band 4 (4.1 % fast, 16 or 17 edges by phase, run model-tt-search). Fix: the model
  bench takes every N's band from the cold start with the RTL and refuses figures taken at any
  other; the model's own search, which the hold, power and step benches use, is printed beside it.

## Corner crossings

Found by the crossings run (datasheet, Runs), none mended yet.

- **Bias current follows the resistor corner.** The core's current goes as 1/R, and the sign-off
  corners pair slow transistors with high resistors, so they hide it. Crossed, the unit current
  reads −15.2 % (ff, resistors high) and +19.8 % (ss, resistors low) against ±15 %. Mend proposed:
  a resistor with a smaller corner spread, or a band map with more overlap.
- **vi and vcwin short of headroom at ss, 1.71 V, −40 °C.** The PMOS input pairs' gate-source drop
  leaves the VC-side tail 0.1 V or less at the top of the window, so vi's linearity error reaches
  9.4 % and vcwin's upper threshold falls to +133.6 mV. Fix in vi: a pfet_01v8_lvt pair at
  L = 0.35 with its body on VDD, the degeneration trimmed to 6.67 µm, and the dumped side's diode
  as twelve lvt units so the pair stays saturated at the window's bottom at fs and hot corners.
  The tail keeps 0.30 V at the top of the window at ss_cold and the linearity error reads 1.18 %
  there, 1.05 to 2.24 % at the five corners and 1.30 to 2.45 % at the other crossings (run
  vi-lvt). vcwin is not yet mended.
- **cp_prop's UP mirror short of headroom at ss, 1.71 V, −40 °C.** UP reads 7 % below DN and falls
  away above ISUM 0.83 V, about 20 mV above the ring's own ISUM there. Both pumps pass their output
  through an NMOS gated by EN whose source is the output, and the reference diode's drain sits at
  0.39 V while the copies sit near 0.83 V. A re-gating was built and measured but not landed (run
  pumps-regate): EN in the switch drivers (a NAND with UP and with DN), no device in the output's
  path, and a small servo amplifier holding the reference branch's drain at the output's voltage,
  with the mirror gate's MIM as its dominant pole. UP and DN then matched within 0.05 % at the five
  corners and the crossings (−0.04 % for cp_prop and −0.19 % for cp_int at ss_cold), cp_prop's UP
  gave 104.5 µA at ISUM = 0.9 V at ss_cold (33.7 before), and ref_spur read −43.1 dBc at worst
  (ff). In a clean-clone CI run on it (ci-clone-12, stopped) two things failed. The bands bench
  reads the integral pump's compliance window from a sweep of VC that the servo's slow pole cannot
  follow, so at −40 °C the window read 0.51 to 0.56 V and least_bands fell to 0 at tt, ss, sf and
  fs. The whole transistor deck also ran about twice as long (the step run at tt 42 minutes
  against about 20). Mend proposed: the same re-gating with a servo fast enough for the window
  sweep, or the window read at DC points, and the whole deck's time measured before it lands.
- **vcwin's output inverters draw crowbar current at ff, 1.71 V, 125 °C.** The comparator nodes
  rise no higher than VC plus a PMOS gate-source drop, so the inverters' PMOS stays half on (107
  against 52 µW) and ABOVE and BELOW rest at 82 mV. Mend proposed: a current-limited second stage.
- **cgate's synchroniser cuts the first pulse short at ss.** With EN's rise bisected onto the
  critical instant, the two-stage synchroniser has not resolved when CK rises, and GCK's first
  pulse is 34.4 % of the period at ss and 20.9 % at ss with resistors and capacitors low. Mend
  proposed: a third stage or faster masters.
