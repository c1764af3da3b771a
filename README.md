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
transistor row of the specification. rx, the whole receiver deciding a packet, decides 8 of 8 chips at
tt, slow_cold, fast_hot and three mismatch samples in about 2,300 s of CPU each. It is not signed off:
the amplifier's closed-loop gain falls to 4 at fast_hot (design review R11), so the shift there misses
its row; at slow_cold the oscillator is 3.3% off its settled frequency 100 us after enable; nothing is
drawn yet; there is no model yet. Every row not met, and every part of the specification not built,
stands in `signoff/pending`, which CI prints.

## Results

Every figure below is from ngspice on the **schematic** netlists (xschem) of the four leaf cells, with
the kit's stdcells at the crossings, the coil and the RF pad; nothing is drawn or extracted yet, and
there is no model yet. "signoff sim" runs are single runs of one bench (`signoff sim signoff/wur.toml
BENCH --corner C`, `--samples N` for the mismatch samples) on the cells and benches of this commit,
several side by side on the eight cores. The CI run on a clean clone is recorded below the table.

| row (limit) | bench | corner | figure | source, run |
|---|---|---|---|---|
| analog supply power (<= 24 uW) | wake | tt | 8.69 uW (budget 19.2 uW); slow_cold 5.78, fast_hot 14.01 uW | schematic; signoff sim |
| power-down current (<= 100 nA) | pd | fast_hot | 37.8 nA (budget 50 nA met) | schematic; signoff sim |
| oscillator frequency 100 us after enable (within 2% of settled) | wake | tt, slow_cold, fast_hot | 0.77%, 3.34% (missed), 0.04% (f100 5.338, 5.445, 5.888 MHz; settled 5.298, 5.269, 5.890 MHz; VCTRL 100 us after enable 185.57, 242.30, 108.76 mV against 185.22, 240.94, 108.79 mV settled) | schematic; signoff sim |
| reference start-up, 1% (<= 20 us) | wake | tt, slow_cold, fast_hot | 1.40, 1.67, 1.15 us | schematic; signoff sim |
| reference start-up, 5 mismatch samples (<= 20 us) | start | tt | 1.36 to 1.45 us | schematic; signoff sim |
| amplifier phase margin, worse mode (>= 55 deg) | amp_loop | tt, slow_cold, fast_hot | 108.1, 110.7, 111.9 deg | schematic; signoff sim (the bench adds 1 TOhm at the amplifier's two pA-held inputs to define its operating point; doc/design_notes.md) |
| amplifier open-loop gain (budget >= 45 dB) | amp_loop | tt, slow_cold, fast_hot | 42.1, 54.0, 14.7 dB | schematic; signoff sim |
| amplifier closed-loop gain (budget 20 +-3 = 24.6 to 27.2 dB) | amp_loop | tt, slow_cold, fast_hot | 24.68, 25.65, 12.23 dB; high-pass 94, 27, 337 Hz | schematic; signoff sim |
| chips correct at -50 dBm (8 of 8) | rx | tt, slow_cold, fast_hot | 8 of 8 at each (chips read 10101001) | schematic; signoff sim |
| chips correct, 3 mismatch samples (8 of 8) | rx | tt | 8 of 8 in each sample | schematic; signoff sim |
| frequency shift, carrier on against off (>= 20%) | rx | tt, slow_cold, fast_hot | 34.9%, 51.0%, 4.7% (missed at fast_hot: design review R11); carrier-on chips 3.479, 2.667, 5.621 MHz against 5.343, 5.447, 5.899 MHz off; mismatch samples 35.5 to 36.2% | schematic, the same runs (the row asks for the extracted core) |
| packet miss rate at -60 dBm (<= 1%) | per | tt | no bench: the model is not built | - |
| model agreement (<= 10%) | agree | tt | no bench: the model is not built | - |
| logic bench failures (0) and reset unknowns (0) | logic | - | 0 failures of 2957 checks; 0 unknowns | Icarus RTL; CI run of f799bf1 |
| flow violations and slack | flow | - | no flow script yet | - |

Stretch rows (printed, gating nothing): power-down current 20 nA: 37.8 nA at fast_hot, missed; -65 dBm
sensitivity: no model yet.

CI run: `bash .ci/run` on a clean clone of commit f799bf1 (these cells and benches) with an empty
HOME: exit 0, SIGNOFF OPEN, 10 of 17 rows met (power, pd_current, amp_pm, chips, chips_tt,
chips_mismatch, bias_start, bias_start_mismatch, logic_bench, logic_reset), the seven others in
`signoff/pending` (osc_settle missed at slow_cold, osc_shift missed at fast_hot, and the five rows
whose bench is not built); 48 pytest cases passed; 2560 s of wall time on 8 cores. Its row figures
(values.csv of the run) equal the signoff sim figures in the table; its CPU times are below. A second
CI run, on commit 8107d03 (notes and bench comments changed, the same cells and decks), gave the same
row figures and exit 0 in 3149 s of wall time, with the host taking more of the machine: rx 2464 to
2528 s of CPU, wake 237 to 241 s, pd 82 s.

### CPU time

One thread, this machine, each bench's cpu_s (ngspice's own CPU time; wall time is longer when the
machine is shared); mos_count is the MOS instances in the whole simulated netlist (94 in every bench
of the whole receiver), which set the cost of a time point. signoff sim runs as in the table above.

| bench | what it simulates | tt | slow_cold | fast_hot | plan |
|---|---|---|---|---|---|
| rx | 202 us of the receiver, 40 us of it -50 dBm carrier, 2-ns largest step | 2289 s; 2324 to 2335 s in 3 mismatch samples; CI 2220 s, samples 2188 to 2241 s | 2275 s; CI 2134 s | 2346 s; CI 2324 s | 2,400 s |
| wake | listening DC point, 15 us listen deck, 112 us wake deck | 179 s (2 + 21 + 156); CI 235 s | 195 s; CI 254 s | 198 s; CI 266 s | 540 s |
| start | 25 us of the receiver powering up | 21 to 24 s in 5 mismatch samples; CI 15 to 22 s | - | - | 120 s |
| pd | 95 us of the receiver, 50 us enabled | - | - | 91 s; CI 79 s | 180 s |
| amp_loop | the amplifier's loop AC in two modes | 3.1 s; CI 3.5 s | 2.0 s; CI 3.5 s | 3.4 s; CI 4.3 s | 60 s |
| logic | the Icarus benches of the RTL | 33 s (`sh tests/rtl/run.sh` under /usr/bin/time, once; the bench prints no cpu_s) | - | - | 120 s |

The rx runs were seven side by side on the eight cores (each got 91 to 95% of a core). The carrier
costs about 0.5 s of CPU a MOS instance a microsecond (about 19,000 time points a microsecond, 2.65
Newton iterations a point), about 1,900 s of rx at 94 instances; the rest is the 160 us without
carrier at a largest step of 2 ns (doc/design_notes.md, whole receiver 7, 10 and 11). rx's CPU time
moves by about a tenth with the machine's load (2134 to 2528 s over the two CI runs), across the
plan's 2,400 s.

## Use

    make sim CORNER=tt      # the whole receiver at one corner (bench rx): chips_ok, shift_pct
    make test               # pytest, then `signoff run` on every configuration in signoff/, then
                            # the open rows of signoff/pending (this is what CI runs: .ci/run)

Other targets: `make netlist` (xschem schematics to SPICE in build/xschem), `make rtl` (the logic for
d_cosim), `make rtl_test` (the logic's Icarus benches), `make rtl_synth` (Yosys), `make corners`
(every bench at every corner), `make layout` (the drawn detector and amplifier, layout/core.tcl in
Magic, to build/layout), `make extract` (their extracted netlists, reduced for the benches by
wur/reduce.py), `make drc`, `make lvs`, `make pex` (signoff/core.toml, one check each),
`make layout-png` (doc/layout_det.png, doc/layout_amp.png), `make crossings` and `make mc SEED=7`
(outside CI: doc/crossings.md). `make model` and `make datasheet` are not built yet and fail saying so.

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
load RFIN with a 6.5 kOhm parallel loss. The coil (spice/coil.spice) is 227 nH with 82.6 ohm in series
(Q = 15 at 868.3 MHz), in series resonance with RFIN's 147 fF.

## Files

    xschem/       leaf cells: wur_bias, wur_det, wur_amp, wur_osc (drawn by hand; the source)
    layout/       core.tcl (Magic: the drawn wur_det and wur_amp), extblock.py, plot.py
    spice/        wur_afe (the front end), wur_xing (stdcell crossings), coil, wur_rfpad
    rtl/          wur_logic.sv, wur_logic_cosim.sv (one input and one output vector for d_cosim)
    benches/      rx.sp, start.sp, pd.sp (decks, figures by wur/post.py); wake.py (with wake.sp and its
                  listen and DC decks), amp_loop.py, step.py (command benches); receiver.inc and logic.inc
                  hold the whole receiver and the logic as every bench drives them
    wur/          measurements (Python, numpy): raw files, edges, line-fit frequency, chips, loop gain;
                  reduce.py (the extracted cells for the benches), step, crossings and mismatch sweeps
    tests/        pytest cases of the measurements; tests/rtl: the logic's Icarus benches
    signoff/      wur.toml (the whole receiver), core.toml (the drawn core), the locked wur.limits.toml
                  and core.limits.toml, pending
    tests/faults/ the planted faults' patches (signoff/core.toml)
    doc/          design_review.rst (the review table), design_notes.md (failures, causes, fixes),
                  crossings.md (step bench, crossings, mismatch sweep), the layout pictures
