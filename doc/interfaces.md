# yelring interfaces

The IP is `yelring_core`, a hand-written SPICE level that joins the analog core `yelring_ana` and
the logic `yelring_ctrl`. Inside `yelring_ana` the leaf cells are xschem schematics. Every port
list starts with the supplies (VDD at 1.8 V ± 5 %, VSS at 0 V), and every digital signal swings
from VSS to VDD.

## Pins

| Pin | Direction | Function |
|---|---|---|
| REF | in | 50 MHz reference |
| RST_N | in | active-low reset, whose release starts the start-up sequence |
| STBY_N | in | active-low standby, which closes the output gate and parks the ring with no REF edge needed |
| PCLK | in | register clock, asynchronous to REF |
| PSEL, PENABLE, PWRITE | in | register port control (APB3 subset) |
| PADDR0..PADDR2 | in | register address |
| PWDATA0..PWDATA7 | in | write data |
| PRDATA0..PRDATA7 | out | read data |
| CLKOUT | out | gated clock, N × 50 MHz into 100 fF |
| LOCK | out | asserted while the loop is locked |
| LOR | out | loss of reference, sticky |
| FAIL | out | sticky on REF_DEAD, NO_BAND, LOCK_FAIL or BIAS_FAIL |

The register port is an APB3 subset with no PREADY and no PSLVERR, so every transfer completes
with zero wait states. A refused write is reported in STATUS (M_ERR), not on the bus.

## Registers

Sticky bits are cleared by writing 1 to them. Bits not listed read 0.

| Address | Register | Access | Bits |
|---|---|---|---|
| 0 | CTRL | read-write | [3:0] M, reset 6 (a write outside 6..10 is refused and sets M_ERR); [4] GATE_EN, reset 0; [5] BOVR_EN, reset 0; [6] ST_START, writing 1 starts a self-test, reads 0 |
| 1 | BOVR | read-write | [3:0] band override |
| 2 | STATUS | read-only, write 1 clears a sticky bit | [0] LOCK (live); [1] LOR, [2] REF_DEAD, [3] NO_BAND, [4] LOCK_FAIL, [5] BIAS_FAIL, [6] WRONG_BAND, [7] M_ERR (sticky) |
| 3 | SELFTEST | read-only, write 1 clears a sticky bit | [0] DONE, [1] STUCK, [2] WRONG, [3] WRONG_BAND, [4] DEADREF (sticky); [5] BUSY (live) |
| 4 | BAND | read-only | [3:0] band chosen by the search |
| 5 | MONCNT_LO | read-only | monitor count [7:0] |
| 6 | MONCNT_HI | read-only | monitor count [11:8] in [3:0] |

The feedback ratio is N = 2·M, so M = 6 to 10 gives N = 12 to 20.

## Between the analog core and the logic

| Subcircuit | Ports in order |
|---|---|
| yelring_core | VDD VSS REF RST_N STBY_N PCLK PSEL PENABLE PWRITE PADDR0..2 PWDATA0..7 PRDATA0..7 CLKOUT LOCK LOR FAIL |
| yelring_ana | VDD VSS REF BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0..3 MD0..3 PROP_EN INT_EN WIN_EN GATE MON_EN BIAS_OK ABOVE BELOW UP DN UPL DNL FB MON CLKOUT |
| yelring_ctrl | VDD VSS RST_N STBY_N REF FB MON PCLK PSEL PENABLE PWRITE PADDR0..2 PWDATA0..7 BIAS_OK ABOVE BELOW UP DN UPL DNL BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0..3 MD0..3 PROP_EN INT_EN WIN_EN GATE MON_EN LOCK LOR FAIL PRDATA0..7 |

| Signal | From | To (cell port) | Function |
|---|---|---|---|
| BIAS_EN | logic | bias EN | bias on |
| FAST | logic | bias FAST | NBIAS filter bypassed at start-up |
| PRESET | logic | hold PRESET | VC driven to VREF |
| OSC_STBY_N | logic | osc STBY_N | ring runs while high and parks with CK low |
| DIV_RST_N | logic | div2, divm RST_N | dividers held in reset while low |
| B0..B3 | logic | osc B0..B3 | band code |
| MD0..MD3 | logic | divm M0..M3 | M in binary |
| PROP_EN | logic | cp_prop EN | proportional pump on, tri-stated while low |
| INT_EN | logic | cp_int EN | integral pump on, tri-stated while low |
| WIN_EN | logic | vcwin EN | window comparators on |
| GATE | logic | cgate EN | output gate enable |
| MON_EN | logic | div16 EN | monitor divider on |
| BIAS_OK | bias | logic | bias current within ± 30 % |
| ABOVE, BELOW | vcwin | logic | VC above VREF + 0.15 V, below VREF − 0.15 V |
| UP, DN | pfd | pumps, logic | phase detector outputs |
| UPL, DNL | pfd | logic | UP (DN) outlived its own delayed copy |
| FB | divm | pfd, logic | CK / (2·M) |
| MON | div16 | logic | CK / 16 for the self-test monitor |

## Leaf cells

| Cell | Ports |
|---|---|
| bias | VDD VSS EN FAST NBIAS VREF BIAS_OK |
| osc | VDD VSS ISUM B0 B1 B2 B3 STBY_N NBIAS NCTL CK |
| vi | VDD VSS VC VREF NBIAS ISUM |
| cp_int | VDD VSS UP DN EN NCTL VC |
| cp_prop | VDD VSS UP DN EN NCTL ISUM |
| hold | VDD VSS VC PRESET VREF |
| vcwin | VDD VSS VC VREF NBIAS EN ABOVE BELOW |
| pfd | VDD VSS REF FB UP DN UPL DNL |
| div2 | VDD VSS CK RST_N Q |
| divm | VDD VSS CK RST_N M0 M1 M2 M3 FB |
| div16 | VDD VSS CK EN MON |
| cgate | VDD VSS CK EN GCK |
| obuf | VDD VSS A Y |

## Analog nets

| Net | Meaning | From | To |
|---|---|---|---|
| NBIAS | gate voltage at which one bias unit (`nfet_01v8` W = 2, L = 2, source at VSS) sinks 10 µA, filtered below 80 kHz and bypassed while FAST is high, loaded by gates only | bias | osc band DAC, vi, vcwin |
| VREF | middle of VC's window, about 0.55 V, a quiet DC node loaded by gates only | bias | vi, hold, vcwin |
| ISUM | drain and gate of the ring's master (25 units of `nfet_01v8` W = 4, L = 0.5), the sum of the band DAC, vi and cp_prop currents | osc | vi, cp_prop |
| NCTL | the master's gate through a low-pass below 1 MHz; one master unit on NCTL carries I_SUM / 25 | osc | cp_int, cp_prop |
| VC | the hold capacitor, the integral path's control voltage | cp_int, hold | vi, vcwin |

The pumps mirror NCTL, so their currents track the ring's own. cp_prop sources or sinks five
master units' current (α·I_SUM, α = 0.2) at ISUM, and cp_int two (β·α·I_SUM = 0.08·I_SUM) at VC.
vi adds I0 + gm·(VC − VREF) into ISUM, with I0 = 50 µA and gm = 125 µA/V over VREF ± 0.25 V. UP
raises VC and I_SUM, and so the ring's frequency.

## Digital loads

| Net | Load |
|---|---|
| CK | div2, div16 and cgate, 30 fF at most |
| Q of div2 | divm's clock, 20 fF with wire |
| FB | pfd and logic, about 10 fF |
| UP, DN | both pumps and the logic, about 15 fF |
| GCK | one obuf input |
| CLKOUT | 100 fF |

Benches drive REF at 50 MHz with 50 % duty and 50 ps edges, and the logic's outputs reach the
cells with 50 ps edges.

## Behaviour each cell owes the loop

- bias: EN low draws no current and pulls NBIAS to VSS. BIAS_OK rises once the current is within
  ± 30 %, within 1 µs of EN with FAST high.
- osc: STBY_N is taken while CK is low and acted on in the CK high phase that follows, so the
  ring parks with CK low and draws no switching current. STBY_N rising restarts it at once with a
  full first phase. A STBY_N fall just past the park's critical instant can still cut one CK
  phase that reaches CLKOUT (an open miss, park_aperture). Band 15 at VREF reaches at least
  1.1 GHz at the slowest corner.
- hold: PRESET high drives VC to VREF through a buffer inside the cell, within 10 mV in less than
  the sequencer's preset wait at every corner. PRESET low leaves VC on the capacitor alone.
- vcwin: EN low draws no current and holds ABOVE and BELOW low.
- pfd: tri-state on the rising edges of REF and FB, with a reset delay of 150 to 250 ps. UPL is
  high while UP outlives a delayed copy of itself, which passes a replica of the reset path plus
  about 0.25 ns, so the threshold tracks the reset delay over the corners. DNL does the same for
  DN.
- div2: Q toggles on CK's rising edge, and RST_N low holds Q low.
- divm: FB = Q / M for M = 6 to 10. RST_N low holds it in a state on every M's loop, with FB low.
  FB is high for half its period at even M and k/(2k − 1) of it at odd M = 2k − 1.
- div16: MON = CK / 16 while EN is high; EN low holds MON low.
- cgate: EN passes two flip-flops on CK's falling edge, and the gate changes only while CK is low.
  EN low clears both flip-flops once CK has been low longer than any running low phase (a timer
  of 3 to 9 ns over the corners), so a parked ring always restarts with the gate closed and no
  clear lands near a running clock edge.
- obuf: drives 100 fF with rise and fall below 100 ps.

div2, div16 and cgate must work with CK at 2.1 GHz, and divm with its input at 1.05 GHz, which is
the fastest ring's top band times 1.3.
