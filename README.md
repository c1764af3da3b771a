# amble-wake

An always-on on-off-keying wake-up receiver macro for an 868.3 MHz sensor-node microcontroller on
IHP SG13G2 (the open kit `ihp-sg13g2`). It listens for a 50 kbit/s Manchester-coded wake-up packet
and wakes the MCU, on at most 24 uW of analog power at 1.2 V. Amplitude becomes time: the detected,
amplified envelope steers the frequency of a current-starved ring oscillator, and logic counts the
ring's edges per chip instead of slicing a small analog level. There is no mixer and no local
oscillator.

```
 50 ohm  coil    RF pad  | analog front end, spice/wur_afe.spice (AVDD)                 |
 source--(Q=15)--(ESD)---+-RFIN-[wur_det]-VDET-[wur_amp]-VCTRL-[wur_osc]-TAP[4:0]--------+--> first stdcell
                         |  two stacked self-     C_in/C_fb = 20      5-stage current-   |    input of the
                         |  mixing NMOS followers  NMOS-input         starved ring,      |    logic (DVDD)
                         |                         current-mirror OTA PMOS control       |       |
                         |        ^ IDET1,2          ^ NBIAS, VREF       ^ IOSC, PBIAS    |       v
                         |        +--------[wur_bias] beta multiplier on rppd-+           |  wur_logic
                         +-------------------------------------------------------------+   (RTL)
  PD (1 = off) -> stdcell buffer -> ENB of every block, and EN (one inv_1); CLK_REF 1 MHz -> logic
  PRESET <- logic (through a stdcell buffer)                     CHIP, CHIP_STB, READY, WAKE <-
```

A carrier raises VDET; the inverting amplifier lowers VCTRL; VCTRL drives the ring's PMOS control
device (its rest level, VREF, is that device's replica: AVDD - Vsg, 0.72 to 1.11 V over the corners),
so **a carrier raises the oscillator frequency**: more edges on an "on" chip. The logic takes "on" as
the direction of the first departure from its idle count and never assumes it. The detector and the
amplifier are drawn (layout/core.tcl) and every bench simulates them as extracted; the bias and the
oscillator are schematic.

## Status

The whole receiver exists at transistor level at every corner: the four leaf cells as xschem
schematics drawn by hand on the kit's devices, the front end and crossing cells in hand-written SPICE,
the detection logic in SystemVerilog (preset and ready timing, edge counting, preamble search, chip
decisions; Manchester bits, the address match and WAKE are not built yet), and a bench for every
transistor row of the specification. The detector and the amplifier are drawn (layout/core.tcl):
`signoff run signoff/core.toml` passes DRC, LVS and extraction for both, the amplifier's stability
row on the extracted core at every corner, and catches both planted faults (SIGNOFF PASS). Every
bench of signoff/wur.toml simulates that extracted core with the schematic bias and oscillator. rx,
the whole receiver deciding a packet, decides 8 of 8 chips at tt, slow_cold, fast_hot and three
mismatch samples. It is not signed off: on the extracted core the frequency shift at -50 dBm falls to
13.9% at fast_hot against the 20% row (the drawn detector detunes the coil's match; the coil is not
retuned yet), the oscillator 100 us after enable is 7 to 10% off its settled frequency at tt and
slow_cold (row osc_settle; the input pair's gate leakage moves the listening point), rx costs about
2,800 s of CPU on the extracted core against the plan's 2,400 s, there is no model yet, and the
logic's bits, address and WAKE, the flow and the datasheet are not built. Every row not met, and every part of the
specification not built, stands in `signoff/pending`, which CI prints.

## Results

"extracted" figures: the CI run of commit a6dfcf9 (`bash .ci/run` on a clean clone with an empty
HOME: `signoff run signoff/wur.toml` with the drawn detector and amplifier as extracted by Magic,
capacitance only, reduced by wur/reduce.py; bias and oscillator schematic). "schematic" figures: a
`signoff run signoff/wur.toml` of the same cells and benches with all four cells from their xschem
netlists (before the layout keys were set; amp_loop then still held VX and VP by 0.1-TOhm resistors,
which moved its tt figure by 0.6 deg). "core": `signoff run signoff/core.toml` in the same CI run.

| row (limit) | bench | corner | extracted | schematic |
|---|---|---|---|---|
| analog supply power (<= 24 uW) | wake | tt | 11.30 uW (budget 19.2); slow_cold 7.20, fast_hot 19.15 uW | 11.33 uW; 7.23, 19.19 |
| power-down current (<= 100 nA; stretch 20 nA) | pd | fast_hot | 37.26 nA (budget 50 met, stretch missed) | 37.20 nA |
| oscillator 100 us after enable (within 2% of settled) | wake | tt, slow_cold, fast_hot | 9.86%, 7.34% (missed), fast_hot undecided (1.76%, the settled point reproducible to 0.21 mV of VCTRL against the bench's 0.2 mV); f100 4.559, 3.526, 6.196 MHz against settled 5.057, 3.806, 6.307 MHz; VCTRL at 100 us 904.81, 724.42, 1110.76 mV against 898.74, 720.31, 1109.49 mV settled; the preset release moved it by 0.008, 0.012, 0.025 mV | 9.61%, 7.39%, 2.02% (missed) |
| reference start-up, 1% (<= 20 us) | wake | tt, slow_cold, fast_hot | 1.06, 1.47, 0.90 us | 1.07, 1.47, 0.90 us |
| reference start-up, 5 mismatch samples (<= 20 us) | start | tt | 1.035 to 1.111 us | 1.042 to 1.118 us |
| amplifier phase margin, worse mode (>= 55 deg) | amp_loop | tt, slow_cold, fast_hot | 103.4, 106.4, 103.6 deg (core_amp_pm: 103.3, 106.4, 103.6 deg) | 103.1, 106.8, 105.0 deg |
| amplifier open-loop gain (budget >= 45 dB) | amp_loop | tt, slow_cold, fast_hot | 49.8, 51.6, 43.8 dB (missed at fast_hot) | 49.2, 51.3, 39.6 dB |
| amplifier closed-loop gain (budget 24.6 to 27.2 dB); high-pass (budget <= 100 Hz) | amp_loop | tt, slow_cold, fast_hot | 25.42, 25.53, 24.88 dB; 0.29, 0.012, 76.7 Hz | 25.40, 25.53, 24.27 dB (missed at fast_hot); 0.32, 0.016, 72.5 Hz |
| chips correct at -50 dBm (8 of 8) | rx | tt, slow_cold, fast_hot | 8 of 8 at each (chips read 10101001) | 8 of 8 at each (chips read 10101001) |
| chips correct, 3 mismatch samples (8 of 8) | rx | tt | 8 of 8 in each | 8 of 8 in each |
| frequency shift, carrier on against off (>= 20%) | rx | tt, slow_cold, fast_hot | 29.2%, 41.5%, 13.9% (missed at fast_hot); carrier-on chips 5.90, 4.99, 7.06 MHz against 4.56, 3.53, 6.20 MHz off; samples 28.2, 29.0, 30.8% | 71.4%, 92.0%, 35.7%; carrier-on chips 7.84, 6.78, 8.62 MHz against 4.58, 3.53, 6.35 MHz off; samples 64.9, 68.8, 77.5% |
| VDET +1 mV through amplifier and oscillator (no row; plan: chain gain) | step | tt, slow_cold, fast_hot | - | +35.4, +39.0, +24.5 %/mV (amplifier 18.7, 18.9, 16.5; ring 1.90, 2.06, 1.48 %/mV): doc/crossings.md |
| drawn core: DRC, LVS, extraction | core | - | pass, pass, pass; wur_det 1,738 um^2 and 162 fF of wiring, wur_amp 14,939 um^2 and 405 fF | - |
| planted faults (core) | core | - | both caught: C_in and C_fb swapped (phase margin under 55 deg), a pair finger on the other branch (LVS) | - |
| packet miss rate at -60 dBm (<= 1%) | per | tt | no bench: the model is not built | - |
| model agreement (<= 10%) | agree | tt | no bench: the model is not built | - |
| logic bench failures (0) and reset unknowns (0) | logic | - | 0 failures of 2957 checks; 0 unknowns (Icarus RTL) | - |
| flow violations and slack | flow | - | no flow script yet | - |

The crossings (ss 1.08 V 0 C, ff 1.08 V 85 C, ss with bcs passives, ff with wcs passives) and a
20-sample mismatch sweep of the short benches, on the schematic: doc/crossings.md. Every locked row
holds there; the amplifier's open-loop gain is 36.8 dB at the fast, hot, low-supply crossing.

CI run: `bash .ci/run` on a clean clone of commit a6dfcf9 with an empty HOME (the shared lock beside
it, read-only): 94 pytest cases passed; `signoff run signoff/core.toml` SIGNOFF PASS; `signoff run
signoff/wur.toml` SIGNOFF FAIL, because osc_shift missed at fast_hot on the extracted core (13.9%)
had no pending row in that commit (it has one now: with it every failed row of that run stands in
`signoff/pending`, the verdict OPEN; not rerun); exit 2; 5,861 s of wall time on 8 cores, the host
giving each ngspice 39 to 60% of a core (rx took about 95 minutes of wall time for about 47 minutes
of CPU), against the plan's 60 minutes. Rows met there: power, pd_current, amp_pm, chips, chips_tt,
chips_mismatch, bias_start, bias_start_mismatch, logic_bench, logic_reset.

### CPU time

One thread, this machine, each bench's cpu_s (ngspice's own CPU time; wall time is longer when the
machine is shared); mos_count is the MOS instances in the whole simulated netlist (88 in every bench
of the whole receiver, schematic or extracted). Figures of the CI run and of the schematic run above.

| bench | what it simulates | tt | slow_cold | fast_hot | plan |
|---|---|---|---|---|---|
| rx | 202 us of the receiver, 40 us of it -50 dBm carrier, 2-ns largest step | 2824 s (CI); samples 2858, 2874, 2870 s (CI); schematic 2206 s, samples 2224 to 2271 s | 2787 s (CI); schematic 2129 s | 2859 s (CI); schematic 2282 s | 2,400 s |
| wake | listening DC point, 15 us listen deck, 112 us wake deck | 246 s (CI); schematic 232 s | 235 s (CI); schematic 222 s | 261 s (CI); schematic 246 s | 540 s |
| start | 25 us of the receiver powering up | 26 to 29 s in 5 mismatch samples (CI); schematic 19 to 28 s | - | - | 120 s |
| pd | 95 us of the receiver, 50 us enabled | - | - | 84 s (CI); schematic 83 s | 180 s |
| amp_loop | the amplifier's loop AC in two modes | 3.2 s (CI) | 2.8 s | 2.3 s | 60 s |
| step | 21 us of bias, detector, amplifier and oscillator (outside CI: no row) | 37 s | 37 s | 41 s | - |
| logic | the Icarus benches of the RTL | 33 s (an earlier timed run; the bench prints no cpu_s) | - | - | 120 s |

Six rx runs went side by side with the other benches on the eight cores; the host gave each ngspice
56 to 100% of a core. The extracted core costs
no more than the schematic once its fingers, units and resistor segments are merged and its couplings
under 0.5 fF grounded (doc/design_notes.md, drawn amplifier 6).

## Use

    make sim CORNER=tt      # the whole receiver at one corner (bench rx): chips_ok, shift_pct
    make test               # pytest, then `signoff run` on every configuration in signoff/, then
                            # the open rows of signoff/pending (this is what CI runs: .ci/run)

Other targets: `make netlist` (xschem schematics to SPICE in build/xschem), `make rtl` (the logic for
d_cosim), `make rtl_test` (the logic's Icarus benches), `make rtl_synth` (Yosys), `make corners`
(every bench at every corner), `make layout` (the drawn detector and amplifier, layout/core.tcl in
Magic, to build/layout), `make extract` (their extracted netlists, reduced for the benches by
wur/reduce.py), `make drc`, `make lvs`, `make pex` (signoff/core.toml, one check each),
`make layout-png` (doc/layout_det.png, doc/layout_amp.png), `make crossings` (`signoff sim` on
crossings/wur_crossings.toml, which includes signoff/wur.toml and adds the specification's crossings
as corners) and `make mc SEED=7` (outside CI: doc/crossings.md). `make model` and `make datasheet` are not built yet and fail saying so.

The project needs the `signoff` command, the sign-off tool of this kind of machine, with ngspice 45
(d_cosim with Icarus), Icarus Verilog, xschem, Yosys, Magic and KLayout, and the kit under
`$PDK_ROOT/ihp-sg13g2`. The last line of `signoff run` decides: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`; it is not a sign-off.

## Port contract

- AVDD and DVDD 1.08 to 1.32 V (DVDD equal to AVDD), 0 to 85 C.
- PD (1 = off) must be high while AVDD, DVDD and CLK_REF come up, and until all three are valid:
  PD high is the logic's only reset (there is no power-on reset; design review S4). The wake bench
  ramps both supplies from 0 with PD high and shows the bias starting.
- After PD falls, the logic holds PRESET for 40 CLK_REF cycles and raises READY at 100: decisions
  are valid from READY on.
- CHIP (1 = carrier on) is valid while CHIP_STB is high for one CLK_REF cycle; the four preamble chips
  are strobed once the preamble's phase is known, on every other cycle, then each data chip about
  12 us after it ends. WAKE is driven 0 (the address match is not built yet). A packet may start
  right after READY: rx sends its first chip 1.9 us after READY.
- TAP[4:0] are the ring's five nodes: they swing on AVDD, are low while PD is high, and each drives
  one stdcell input on DVDD. Their edges are slow (about one stage delay, tens of ns), and the tap
  route's capacitance is part of the ring's node load (4 fF of route and 2.3 fF of stdcell input
  assumed: spice/wur_xing.spice and wur_osc's CWT).

## RF pad

RFIN carries a light RF ESD of the kit's 2 kV ESD diodes (diodevss_2kv to AVSS, diodevdd_2kv to
AVDD) and an estimated 32 fF of bond-pad metal capacitance (a 60 um x 60 um pad in the top metals)
plus 5 fF of route: spice/wur_rfpad.spice. Its capacitance at 868.3 MHz is 91.7 fF at tt, 90.9 fF at
slow_cold and 93.7 fF at fast_hot (block runs of the pad alone, schematic). The kit's analog pad cell
(about 0.3 pF) was not used: it would cost about a third of the L-match gain. The kit's antenna diodes
were not used either: their models carry 6.3 kOhm in series at this size, no discharge path, and
load RFIN with a 6.5 kOhm parallel loss. The coil (spice/coil.spice) is 225.5 nH with 82.0 ohm in
series (Q = 15 at 868.3 MHz), in series resonance with RFIN's about 146 fF (pad 92 fF, the drawn
detector 45.9 fF at tt by the rfin bench, route 8 fF); the gates' RF peaks at 876 MHz at tt and 867 MHz
at fast_hot (doc/gate_rf.png; spice/coil.spice says why L stays at 225.5 nH).

## Files

    xschem/       leaf cells: wur_bias, wur_det, wur_amp, wur_osc (drawn by hand; the source)
    layout/       core.tcl (Magic: the drawn wur_det and wur_amp), extblock.py, plot.py
    spice/        wur_afe (the front end), wur_xing (stdcell crossings), coil, wur_rfpad
    rtl/          wur_logic.sv, wur_logic_cosim.sv (one input and one output vector for d_cosim)
    benches/      rx.sp, start.sp, pd.sp (decks, figures by wur/post.py); wake.py (with wake.sp and its
                  listen and DC decks), amp_loop.py, step.py, noise.py, rfin.py (command benches);
                  receiver.inc and logic.inc hold the whole receiver and the logic as every bench drives them
    wur/          measurements (Python, numpy): raw files, edges, line-fit frequency, chips, loop gain,
                  ngspice's own work (rusage.py), windowed noise (noise.py), RF admittance (rfin.py);
                  reduce.py (the extracted cells for the benches), step and mismatch sweeps
    crossings/    wur_crossings.toml: signoff/wur.toml at the specification's crossings (make crossings)
    tests/        pytest cases of the measurements; tests/rtl: the logic's Icarus benches
    signoff/      wur.toml (the whole receiver), core.toml (the drawn core), the locked wur.limits.toml
                  and core.limits.toml, pending
    tests/faults/ the planted faults' patches (signoff/core.toml)
    doc/          design_review.rst (the review table), design_notes.md (failures, causes, fixes),
                  crossings.md (step bench, crossings, mismatch sweep), the layout pictures, gate_rf.png
                  (the gates' RF against frequency, made by `python3 -m wur.rfin plot` from rfin runs)
