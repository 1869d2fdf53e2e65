# yelring: block interfaces (first cut)

The electrical contract between the leaf cells, so that each can be designed and benched on its
own and then dropped into the loop. Port order is the architecture's (Blocks and ports), supplies
first. Figures marked *target* are intentions at tt (1.8 V, 27 °C); measured figures go in the
datasheet with the run that made them.

## Conventions

- Supplies: `VDD` = the corner's supply (1.8 V at tt), `VSS` = 0. Every digital port swings 0 to VDD.
- Devices: kit devices only (`sky130_fd_pr__*`), xschem symbols from `sky130_fd_pr/`. `nfet_01v8_lvt`
  only in the ring's switching devices, and only if speed needs it (no model under W = 0.42 µm).
  No other low-threshold device.
- Threshold reality at tt, read off `nfet_01v8`/`pfet_01v8` sweeps: an NMOS W/L = 0.5 carries 10 µA
  at VGS ≈ 1.0 V; the PMOS is much weaker and its |VT| rises with length (VSG at 10 µA, W = 8:
  0.73 V at L = 0.15, 1.02 V at L = 0.35, 1.18 V at L = 1).

## Shared bias quantities

| Net | Meaning | Producer | Consumers |
|---|---|---|---|
| NBIAS | gate voltage at which one **bias unit**, `nfet_01v8 W=2 L=2 nf=1` with source at VSS, sinks 10 µA (VDS ≥ 0.3 V). RC-filtered below 80 kHz, bypassed while FAST = 1. Loaded by gates only. | bias | osc (band DAC), vi (tails), vcwin (comparator tails) |
| VREF | 0.55 V ± 0.05 V *target* at tt: the middle of VC's compliance window (VREF ± 0.25 V). A quiet DC node, loaded by gates only. | bias | vi, hold (preset buffer), vcwin |
| ISUM | drain and gate of the ring's **master**: 25 **master units** `nfet_01v8 W=4 L=0.5 nf=1` (xschem `mult=25`), diode-connected, source at VSS. Every current into ISUM is sourced by PMOS from VDD (band DAC, vi, cp_prop UP) or sunk by cp_prop DN. | osc | vi, cp_prop |
| NCTL | the master's gate voltage through a low-pass (corner ≤ 1 MHz): one master unit on NCTL carries I_SUM / 25. | osc | cp_int, cp_prop |
| VC | the hold capacitor's node, the integral path's control voltage. | hold (cap), cp_int (charge) | vi, vcwin |

Currents, with I_SUM the ring's starving current at ISUM:

| Block | Current | How |
|---|---|---|
| osc band DAC | I_base + b·I_step for band b = 0..15, from NBIAS units through a PMOS mirror, into ISUM | sized from the measured K_ico so that at VC = VREF band 0 ≈ 520 MHz and band 15 ≈ 1180 MHz at tt (step ≈ 45 MHz) |
| vi | I0 + gm·(VC − VREF) into ISUM, I0 = 50 µA, gm = 125 µA/V *target*, linear over VREF ± 0.25 V | PMOS pair, degeneration resistor, tails from NBIAS |
| cp_prop | UP: sources α·I_SUM into ISUM; DN: sinks α·I_SUM from ISUM; α = 0.2 (5 master units on NCTL) | EN = 0: both off (tri-state) |
| cp_int | UP: sources β·α·I_SUM into VC; DN: sinks it; β·α = 0.08 (2 master units on NCTL) | EN = 0: tri-state |

Loop polarity: UP raises VC and I_SUM, so it raises the ring's frequency.

## Digital ports and loads

| Net | From → to | Load and timing |
|---|---|---|
| CK | osc → div2, div16, cgate | ≤ 30 fF; rail to rail; the osc's own buffer drives it |
| FB | divm → pfd, logic | ≈ 10 fF |
| UP, DN | pfd → cp_int, cp_prop, logic | ≈ 15 fF; the pumps make their own complements |
| GCK | cgate → obuf | one obuf input |
| CLKOUT | obuf → pin | 100 fF |
| REF | pin → pfd, logic | 50 MHz, 50 % duty, 50 ps edges in every bench |
| B0..B3, M0..M3, STBY_N, EN, RST_N, PRESET, FAST | logic → blocks | driven through the co-simulation's bridges, 50 ps edges |

Dividers and the gate are rated at the ring's top frequency times 1.3 (architecture, R12): at tt the
top band at the window's top is ≈ 1.2 GHz, so div2, div16 and cgate toggle at ≥ 1.6 GHz on CK and
divm at ≥ 0.8 GHz on div2's output.

## Behaviour a block owes the loop

- **bias**: EN = 0 draws no current and pulls NBIAS to VSS; from EN rising with FAST = 1 the current
  is within ±30 % (BIAS_OK high) in ≤ 1 µs at tt. The current sums a PTAT and a CTAT part (R9).
- **osc**: STBY_N is taken on CK's falling edge; parked, CK is low and the ring draws no switching
  current; STBY_N rising restarts the ring asynchronously with a full first phase (R4). Each ring
  node carries an explicit wire-load capacitor that brings the schematic to about 0.7 of its bare
  speed, until the core is drawn.
- **hold**: PRESET = 1 drives VC to VREF from a buffer inside the cell (VREF itself is not loaded),
  settling to 10 mV in ≤ 0.6 µs from 0 V at tt; PRESET = 0 leaves VC on the capacitor alone.
- **vcwin**: ABOVE = VC > VREF + 0.15 V, BELOW = VC < VREF − 0.15 V; EN = 0 powers it down with both
  outputs low.
- **pfd**: tri-state PFD on rising edges of REF and FB; reset delay 150 to 250 ps.
- **div2**: TSPC divide-by-2 on CK's rising edge; RST_N = 0 holds Q low.
- **divm**: FB = CK / M with M = M3..M0 in binary, 6 to 10; RST_N = 0 holds it in a known state
  with FB low.
- **div16**: MON = CK / 16 while EN = 1; EN = 0 stops it.
- **cgate**: GCK = CK while open. EN is passed through two flip-flops on CK's falling edge before the
  gate opens, and the gate changes only while CK is low. EN low while CK is low clears both
  flip-flops at once, so a ring parked with CK low, or a cell at power-up with EN low, always
  restarts closed, and no CK pulse escapes (second review, case 5).
- **obuf**: tapered inverters driving 100 fF, rise and fall ≤ 100 ps, each output phase ≥ 45 % of
  the period for a 50 % input.
