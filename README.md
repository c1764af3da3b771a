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
the detection logic in SystemVerilog (preset and ready timing, edge counting at ten phases a chip,
the preamble search, chip decisions, Manchester bits by chip pair with erasure, the address compared
once after the preamble, WAKE held until PD, and the re-preset after a packet and at the ring's floor
or ceiling: doc/logic.md) taken through the kit's stock OpenROAD flow, and a bench for every
transistor row of the specification. The detector and the amplifier are drawn (layout/core.tcl):
`signoff run signoff/core.toml` passes DRC, LVS and extraction for both, the amplifier's stability
row on the extracted core at every corner, and catches both planted faults. Every bench of
signoff/wur.toml simulates that extracted core with the schematic bias and oscillator.

The drawn front end is closed at every corner except one row: the detector's gates are biased by
rhigh (a fifth of rppd's capacitance for the same resistance), so the netlist the benches simulate
states RFIN's admittance within 1% of Magic's full extraction and the gates get their RF back (rfin
bench); rx decides 8 of 8 chips with at least 20% of frequency shift at every corner and sample.
The chain's noise was measured (noise bench) and brought down (a quieter bias, degenerated 1:1
detector mirrors at 0.5 uA) until the -60 dBm step stands at least 6.5 times the noise per chip at
every corner, the margin that 500 packets at 1% need. Not signed off: the oscillator 100 us after
enable is 7 to 10% off its settled frequency at tt and slow_cold (row osc_settle, pending with three
attempts; the input pair's leakage imbalance sets the listening point, doc/design_notes.md wur_amp
15), there is no model yet (rows packet_miss and model_agreement), the datasheet is not built, and the
logic's DVDD power (about 144 uW at tt, an estimate from the flow) is twelve times the analog front
end's. Every row not met, and every part of the
specification not built, stands in `signoff/pending`, which CI prints.

## Results

"CI" figures: the CI run of commit 26ec803 (`bash .ci/run` on a clean clone with an empty HOME, the
shared lock beside it, read-only), whose transistor figures equal those of the CI run of 1704d3f (the
same cells) to the printed digit (rx, wake, noise and rfin compared): `signoff run signoff/wur.toml` with the drawn detector and
amplifier as extracted by Magic (capacitance only, reduced by wur/reduce.py) and the bias and
oscillator from their schematics, and `make figures` (`signoff sim` of rfin and noise at the three
corners: no row uses them, so `signoff run` does not run them); "core": `signoff run
signoff/core.toml` in the same run (the amplifier's loop on the extracted core alone). An earlier CI
run of the same cells (commit ed6caa0, without `make figures` and before pd's supply ramp) gave the
same figures to the printed digit, and the same iterations and points, at about 1.5 times the CPU
seconds. "sim": `signoff sim signoff/wur.toml BENCH` runs of the same cells on this machine.
"schematic": `signoff sim --schematic`, all four cells from their xschem netlists. signoff's tables label every
row "schematic" because the bias and the oscillator are schematics; the detector and the amplifier
are extracted in every figure not marked schematic.

| row (limit) | bench | corner | figure (source, run) |
|---|---|---|---|
| analog supply power (<= 24 uW) | wake | tt | 11.53 uW, extracted (CI); 11.56 uW, schematic (sim); slow_cold 7.37, fast_hot 20.05 uW (CI) |
| power-down current (<= 100 nA; stretch 20 nA) | pd | fast_hot | 42.58 nA (CI; budget 50 met, stretch missed) |
| oscillator 100 us after enable (within 2% of settled) | wake | tt, slow_cold, fast_hot | 9.86%, 7.35% (missed); fast_hot undecided, 1.38% with the settled point reproducible to 0.26 mV of VCTRL against the bench's 0.2 mV (CI); f100 4.517, 3.495, 6.137 MHz against 5.011, 3.772, 6.223 MHz settled; schematic tt 9.64% (sim) |
| reference start-up, 1% (<= 20 us) | wake | tt, slow_cold, fast_hot | 0.73, 1.22, 0.58 us (CI) |
| reference start-up, 5 mismatch samples (<= 20 us) | start | tt | 0.698 to 0.751 us (CI) |
| amplifier phase margin, worse mode (>= 55 deg) | amp_loop | tt, slow_cold, fast_hot | 78.7, 79.3, 87.0 deg, preset mode the worse (listen 122.5, 116.4, 126.8) (CI); core_amp_pm 78.7, 79.3, 86.9 deg (core) |
| amplifier open-loop gain (budget >= 45 dB) | amp_loop | tt, slow_cold, fast_hot | 49.8, 51.6, 43.8 dB (missed at fast_hot) (CI) |
| amplifier closed-loop gain (budget 24.6 to 27.2 dB); high-pass (<= 100 Hz) | amp_loop | tt, slow_cold, fast_hot | 25.42, 25.53, 24.88 dB; 0.29, 0.012, 76.9 Hz (CI) just after PRESET. After about a second of listening the input pair's gate current holds VX and VP below VREF, and the high-pass fails the budget at every corner (pending budget-amp-highpass) |
| chips correct at -50 dBm (8 of 8) | rx | tt, slow_cold, fast_hot | 8 of 8 at each, chips read 10101001 (CI) |
| chips correct, 3 mismatch samples (8 of 8) | rx | tt | 8 of 8 in each (CI) |
| frequency shift, carrier on against off (>= 20%; plan 40% at tt) | rx | tt, slow_cold, fast_hot | 83.8%, 106.4%, 42.1%; samples 79.4, 84.8, 86.7% (CI); carrier-on chips 8.32, 7.23, 8.71 MHz against 4.53, 3.50, 6.13 MHz off |
| RFIN at 868.3 MHz, the simulated netlist against Magic's full extraction (within 5%; no row) | rfin | tt, slow_cold, fast_hot | C 45.94 / 45.64 / 46.83 fF against 45.90 / 45.60 / 46.78 fF (+0.09% each); G 18.16 / 14.81 / 25.37 uS against 18.09 / 14.73 / 25.33 uS (+0.37, +0.59, +0.17%) (CI) |
| RF at each detector gate, per volt of source and at -60 dBm (budget >= 3.7 mV) | rfin | tt, slow_cold, fast_hot | 6.90, 7.16, 6.36 V/V; 4.37, 4.53, 4.02 mV on the full extraction (CI); the schematic's gates 4.87, 4.84, 4.98 V/V at 868.3 MHz (it peaks about 60 MHz higher without the drawn wiring: doc/design_notes.md, drawn detector 8) |
| -60 dBm step over the chain's noise per chip (target D / sigma >= 6.5; no row) | noise | tt, slow_cold, fast_hot | D 239.0, 301.4, 154.1 uV; sigma 23.58, 24.42, 23.58 uV (chip-pair difference over the square root of 2; one chip window 33.9, 34.1, 36.5 uV); D / sigma 10.14, 12.34, 6.54 (CI). Shares at fast_hot: amplifier 17.8, followers 9.5, gate resistors 8.9, bias 6.9, sinks with their degeneration 4.6 uV. Noise from .noise (an estimate: the transistors are silent in transient); D reads 8 to 13% low against a finer step (doc/design_notes.md, "The chain's noise" 3) |
| VDET +1 mV through amplifier and oscillator (no row; plan: chain gain) | step | fast_hot | +26.57 %/mV (sim, present cells); the crossings: doc/crossings.md |
| drawn core: DRC, LVS, extraction | core | - | pass, pass, pass; wur_det 1,737.8 um^2 and 164.8 fF of wiring, wur_amp 14,939 um^2 and 405 fF (core) |
| planted faults (core) | core | - | both caught: C_in and C_fb swapped (phase margin under 55 deg), a pair finger on the other branch (LVS) (core) |
| packet miss rate at -60 dBm (<= 1%) | per | tt | no bench: the model is not built |
| model agreement (<= 10%) | agree | tt | no bench: the model is not built |
| logic bench failures (0) and reset unknowns (0) | logic | - | 0 failures of 4,801 checks; 0 unknowns (Icarus RTL) (CI) |
| planted fault (logic) | logic | - | the address on a sliding 32-chip window: caught, 0x1234's frame wakes ADDR 0xC48D and 0x891A, 0x0000's wakes 0xC000 (CI) |
| flow: routing and DRC violations (0); worst setup and hold slack, slow and fast corners, 5% derate (>= 0) | flow | slow, fast | 0 violations; setup 9.575 ns (slow) and 9.830 ns (fast), the worst path pd's 10-ns bound; hold 0.169 ns (slow) and 0.043 ns (fast) (CI) |
| logic size (no row) | flow | - | 5,732 stdcell instances (fill not counted; the kit has no tap cells), 101,660 um^2 of cells on a 480-um square die at 50% utilisation (CI); doc/logic_layout.png |
| logic DVDD power, listening at rest (no row) | flow | typical 1.2 V 25 C | about 144 uW: sequential 105, clock trees 30.4, combinational 8.3, leakage 1.2 uW; an estimate: OpenROAD's report_power on the final design, the taps at 5.011 MHz (the ring at rest at tt, wake) and CLK_REF at 1 MHz, activity from a 40-us zero-delay gate-level run (flow/activity_tb.v) (CI) |

The crossings (ss 1.08 V 0 C, ff 1.08 V 85 C, ss with bcs passives, ff with wcs passives), on the
extracted core by `make crossings`: doc/crossings.md.

CI run of 26ec803: 195 pytest cases passed; `signoff run signoff/core.toml` SIGNOFF PASS (both faults
caught); `signoff run signoff/wur.toml` SIGNOFF OPEN, 14 of 17 rows met (power, pd_current, osc_shift,
amp_pm, chips, chips_tt, chips_mismatch, bias_start, bias_start_mismatch, logic_bench, logic_reset,
flow_routed, flow_setup, flow_hold), the logic's planted fault caught, the rest in `signoff/pending`
(osc_settle; packet_miss and model_agreement, whose benches need the model); `make figures` ran rfin
and noise at the three corners; exit 0. .ci/run printed: wall time 876 s, CPU time 5,560 s (every
process it ran, children included), 6.35 effective cores, on this 8-core machine with nothing else
running. The CI run of 1704d3f, before the logic's bits and the flow: 834 s of wall, 4,739 s of CPU,
5.68 cores; the CI run of ed6caa0 on the same machine: 1,260 s of wall, 7,233 s of CPU, 5.74 cores,
for the same simulator work.

### CPU time

One thread a run. cpu_s is ngspice's own CPU time; newton_iters and accepted_points are the
simulator's own work (ngspice's rusage), which compare across machines where CPU seconds do not
(design review R23: the same commit once took about twice the CPU seconds on a loaded machine).
mos_count, the MOS instances in a whole-receiver netlist, is 88. Figures of the CI run of 1704d3f
(logic and flow: of 26ec803, where rx took 718 / 714 / 738 s for 648,702 / 646,142 / 653,885 points);
rx's CPU seconds of the CI run of ed6caa0 (the same iterations and points) in brackets.

| bench | what it simulates | tt | slow_cold | fast_hot | plan |
|---|---|---|---|---|---|
| rx | 202 us of the receiver, 40 us of it -50 dBm carrier (benches/rx.sp: the truncation test alone to 90 us, steps under 1.7 ns after, a fixed 70-ps step in the carrier chips) | 715 s (1,126), 1,743,270 iterations, 648,648 points; samples 719 / 711 / 705 s (1,131 / 1,111 / 1,094), 1,754,554 / 1,744,438 / 1,735,128 iterations, 649,502 / 648,645 / 647,994 points | 707 s (1,100), 1,730,405 iterations, 646,145 points | 728 s (1,137), 1,791,906 iterations, 653,881 points | 2,400 s; points at or under 667,837 (tt, the drawn core's review) |
| wake | listening DC point, 15-us listen deck, 112-us wake deck (sum of its runs) | 61 s, 142,724 iterations, 30,018 points | 52 s, 124,674, 27,288 | 81 s, 188,701, 35,514 | 540 s |
| start | 25 us of the receiver powering up, 5 mismatch samples | 9 to 14 s, 19,432 to 26,875 iterations, 3,224 to 4,152 points | - | - | 120 s |
| pd | 95 us of the receiver (supplies ramp from 0), 50 us enabled | - | - | 31 s, 78,572 iterations, 13,316 points | 180 s |
| amp_loop | the amplifier's loop AC in two modes | 1.8 s, 1,308 iterations | 1.2 s, 792 | 1.1 s, 684 | 60 s |
| noise | .noise of the listening front end, a 4-us -60 dBm carrier run | 21 s | 20 s | 20 s | 120 s |
| rfin | AC of coil, pad, bias and detector on three netlists (ngspice's CPU; about 3 s with the bench's Python) | 0.70 s | 0.69 s | 0.57 s | 60 s |
| logic | the Icarus benches of the RTL | 21 s (/usr/bin/time of tests/rtl/run.sh; the bench prints no cpu_s) | - | - | 120 s |
| flow | the kit's stock OpenROAD flow, RTL to routed layout, two threads, and the power estimate | 745 s of CPU, 427 s of wall (CI); 726 s, 411 s (signoff sim of commit 6fcd017) | - | - | 600 s (missed: signoff/pending, budget-flow-cpu) |

rx's iterations fell 23% against the 2-ns largest step of before (2,252,697 at tt in a design-aid run
of the same cells, doc/design_notes.md, whole receiver 12 and 13); its CPU seconds, 705 to 728 s and
1,094 to 1,137 s in the two CI runs here, were 2,787 to 2,874 s in the CI run of a6dfcf9 on a loaded
machine with the former step control. Not measured on a loaded machine since.

## Use

    make sim CORNER=tt      # the whole receiver at one corner (bench rx): chips_ok, shift_pct
    make test               # pytest, then `signoff run` on every configuration in signoff/, then
                            # the open rows of signoff/pending (this is what CI runs: .ci/run)

Other targets: `make netlist` (xschem schematics to SPICE in build/xschem), `make rtl` (the logic for
d_cosim), `make rtl_test` (the logic's Icarus benches), `make rtl_synth` (Yosys), `make corners`
(every bench at every corner), `make layout` (the drawn detector and amplifier, layout/core.tcl in
Magic, to build/layout), `make extract` (their extracted netlists, reduced for the benches by
wur/reduce.py), `make drc`, `make lvs`, `make pex` (signoff/core.toml, one check each),
`make layout-png` (doc/layout_det.png, doc/layout_amp.png), `make flow` (the logic through the kit's
stock OpenROAD flow into build/flow; its figures printed), `make logic-png` (doc/logic_layout.png
from the last `make flow`), `make crossings` (`signoff sim` on
crossings/wur_crossings.toml, which includes signoff/wur.toml and adds the specification's crossings
as corners) and `make mc SEED=7` (outside CI: doc/crossings.md). `make model` and `make datasheet` are not built yet and fail saying so.

The project needs the `signoff` command, the sign-off tool of this kind of machine, with ngspice 45
(d_cosim with Icarus), Icarus Verilog, xschem, Yosys, Magic, KLayout, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, and the kit under `$PDK_ROOT/ihp-sg13g2`. The last line of `signoff run` decides: only **SIGNOFF PASS** is signed off.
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
  12 us after it ends. A packet may start right after READY: rx sends its first chip 1.9 us after
  READY.
- ADDR[15:0] is the node address, a static strap (it must not change while PD is low). WAKE rises
  on the cycle of the last chip's strobe (11.4 to 12.9 us after the packet's 36th chip ends) when
  the 16 bits after a preamble equal ADDR, and holds until PD rises. A bit whose two chip counts
  differ by less than a quarter of the preamble's on-off difference is an erasure and ends the
  packet.
- PRESET is also pulsed for 4 CLK_REF cycles at the end of each packet (its 16th bit or an
  erasure), and after four chips (40 cycles) with the ring at its floor or ceiling; the logic then
  relearns its idle count. Two packets need a gap of at least 27 us from the end of the first's
  last chip (decision, pulse, relearning: doc/logic.md, "Timing").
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
    flow/         the logic's OpenROAD flow: run.sh, config.mk, wur_logic.sdc, its hooks (cts_names.tcl,
                  corners.tcl, make_tracks.tcl, fastroute.tcl) and the power estimate (power.tcl,
                  activity_tb.v); figures by wur/flow.py
    benches/      rx.sp, start.sp, pd.sp (decks, figures by wur/post.py); wake.py (with wake.sp and its
                  listen and DC decks), amp_loop.py, step.py, noise.py, rfin.py (command benches);
                  receiver.inc and logic.inc hold the whole receiver and the logic as every bench drives them
    wur/          measurements (Python, numpy): raw files, edges, line-fit frequency, chips, loop gain,
                  ngspice's own work (rusage.py), windowed noise (noise.py), RF admittance (rfin.py);
                  reduce.py (the extracted cells for the benches), step and mismatch sweeps
    crossings/    wur_crossings.toml: signoff/wur.toml at the specification's crossings (make crossings)
    tests/        pytest cases of the measurements; tests/rtl: the logic's Icarus benches, and in
                  tests/rtl/rules the patches that remove one rule each from a copy of the logic
                  (tests/test_logic_rules.py); tests/cases: the logic's edge streams, the flow's
                  report excerpts
    signoff/      wur.toml (the whole receiver), core.toml (the drawn core), the locked wur.limits.toml
                  and core.limits.toml, pending
    tests/faults/ the planted faults' patches (signoff/core.toml, signoff/wur.toml)
    doc/          design_review.rst (the review table), design_notes.md (failures, causes, fixes),
                  logic.md (the detection logic's operation, timing and the reason for each value),
                  crossings.md (step bench, crossings, mismatch sweep), the layout pictures
                  (logic_layout.png from `make logic-png`), gate_rf.png
                  (the gates' RF against frequency, made by `python3 -m wur.rfin plot` from rfin runs)
