# amble-wake

An always-on on-off-keying wake-up receiver macro for an 868.3 MHz sensor-node microcontroller on
IHP SG13G2 (the open kit `ihp-sg13g2`). It listens for a 50 kbit/s Manchester-coded wake-up packet
and wakes the MCU, on at most 24 uW of analog power at 1.2 V. Amplitude becomes time: the detected,
amplified envelope steers the frequency of a current-starved ring oscillator, and logic counts the
ring's edges per chip instead of slicing a small analog level. There is no mixer and no local
oscillator.

```
 50 ohm  coil    RF pad  | analog front end, spice/wur_afe.spice (AVDD)                 |
 source--(Q=15)--(ESD)---+-RFIN-[wur_det]-VDET-[wur_amp]-VCTRL-[wur_osc]-TAP[4:0]--------+--> stdcell
                         |  two stacked self-     C_in/C_fb = 20      5-stage current-   |    buffers
                         |  mixing NMOS followers  current-mirror OTA  starved ring       |    (DVDD)
                         |        ^ IDET1,2          ^ IAMP, VREF        ^ IOSC           |       |
                         |        +--------[wur_bias] beta multiplier on rppd-+           |       v
                         +------------------------------------------------------------+  wur_logic
  PD (1 = off) -> stdcell buffer -> every block and the logic     CLK_REF 1 MHz -> logic  (RTL)
  PRESET <- logic (through a stdcell buffer)                     CHIP, CHIP_STB, READY, WAKE <-
```

A carrier raises VDET, the inverting amplifier lowers VCTRL, and VCTRL drives the ring's NMOS
starving device, so **a carrier lowers the oscillator frequency**: fewer edges on an "on" chip. The
logic takes "on" as the direction of the first departure from its idle count and never assumes it.

## Status

This is a first cut of the whole receiver at the typical corner: the four leaf cells as xschem
schematics on the kit's devices, the front end and crossing cells in hand-written SPICE, the
detection logic in SystemVerilog (preset and ready timing, edge counting, preamble search, chip
decisions; Manchester bits, the address match and WAKE are not built yet), and a bench for every
transistor row of the specification. Nothing is drawn yet; there is no model yet. Every row not met,
and every part of the specification not built, stands in `signoff/pending`, which CI prints.

## Results

Every figure below is from ngspice on the **schematic** netlists (xschem) of the four leaf cells, with
the kit's stdcells at the crossings, the coil and the RF pad; nothing is drawn or extracted yet, and
there is no model yet. "signoff sim" runs are single runs of one bench while designing; the CI run is
`make test` (.ci/run) on a clean clone of commit a4d6af2 with an empty HOME (its `signoff run` at every
corner and mismatch sample).

| row (limit) | bench | corner | figure | source, run |
|---|---|---|---|---|
| analog supply power (<= 24 uW) | wake | tt | 9.98 uW (budget 19.2 uW); slow_cold 6.49, fast_hot 16.66 uW | schematic; CI run |
| power-down current (<= 100 nA) | pd | fast_hot | 53.7 nA (budget 50 nA: missed) | schematic; `signoff sim pd --corner fast_hot` and CI run |
| oscillator frequency 100 us after enable (within 2% of settled) | wake | every corner | not measured: no settled reference yet (design notes); f100 = 5.033 (tt), 5.702 (slow_cold), 5.102 (fast_hot) MHz | schematic; CI run |
| reference start-up, 1% (<= 20 us) | wake | tt, slow_cold, fast_hot | 0.90, 1.32, 0.76 us | schematic; CI run |
| reference start-up, 5 mismatch samples (<= 20 us) | wake | tt | 0.894 to 0.919 us | schematic; CI run |
| amplifier phase margin, worse mode (>= 55 deg) | amp_loop | tt, slow_cold, fast_hot | 108.4, 110.7, 112.0 deg | schematic; `signoff sim amp_loop` and CI run (the bench adds 1 TOhm at the amplifier's two pA-held inputs to define its operating point; doc/design_notes.md) |
| amplifier open-loop gain (budget >= 45 dB) | amp_loop | tt, slow_cold, fast_hot | 42.0, 54.1, 14.5 dB | schematic; `signoff sim amp_loop` |
| amplifier closed-loop gain (budget 20 +-3 = 24.6 to 27.2 dB) | amp_loop | tt, slow_cold, fast_hot | 24.65, 25.66, 12.07 dB | schematic; `signoff sim amp_loop` |
| chips correct at -50 dBm (8 of 8) | rx | tt | 8 of 8 (chips read 10101001) | schematic; ngspice on the rx deck that `signoff sim rx --corner tt` wrote, run to its end outside CI (the cells and deck of commit a4d6af2 but for the line that prints CPU time) |
| chips correct at -50 dBm (8 of 8) | rx | slow_cold, fast_hot, 3 mismatch samples | not measured: rx stops at its 45-minute limit | CI run |
| frequency shift, carrier on against off (>= 20%) | rx | tt | 35.6% (5.036 MHz off, 3.244 MHz on) | schematic (the row asks for the extracted core); ngspice on the rx deck that `signoff sim rx --corner tt` wrote, run to its end outside CI (the cells and deck of commit a4d6af2 but for the line that prints CPU time) |
| packet miss rate at -60 dBm (<= 1%) | per | tt | no bench: the model is not built | - |
| model agreement (<= 10%) | agree | tt | no bench: the model is not built | - |
| logic bench failures (0) and reset unknowns (0) | logic | - | 0 of 2957 checks; 0 unknowns | Icarus RTL; `signoff sim logic` and CI run |
| flow violations and slack | flow | - | no flow script yet | - |

Stretch rows (printed, gating nothing): power-down current 20 nA: 53.7 nA at fast_hot, missed; -65 dBm sensitivity:
no model yet.

CPU time (one thread, this machine, each bench's cpu_s): wake 1870 s at tt, 1746 s at slow_cold,
1986 s at fast_hot (112 us of the whole receiver); pd 1072 s at fast_hot (95 us); amp_loop 4 to 7 s;
logic about 35 s; rx 7058 s at tt (225 us, run outside CI, 2 h 4 min of wall time on a loaded
machine); rx at every corner stops at its 45-minute limit in CI. The plan's budget was 15 minutes
for rx and 3 for wake (design review R7):
the whole receiver costs about 8 to 12 s of CPU a simulated microsecond with the ring running and
about 100 s a microsecond of carrier (doc/design_notes.md). The CI run took 5032 s of wall time on
8 cores and ended SIGNOFF OPEN (7 of 17 rows met; every other row stands in signoff/pending); on a
2-core machine it would take about four times as long, past CI's 120 minutes.

## Use

    make sim CORNER=tt      # the whole receiver at one corner (bench rx): chips_ok, shift_pct
    make test               # pytest, then `signoff run` on every configuration in signoff/, then
                            # the open rows of signoff/pending (this is what CI runs: .ci/run)

Other targets: `make netlist` (xschem schematics to SPICE in build/xschem), `make schematics` (the
schematics from their generators in tools/schem), `make rtl` (the logic for d_cosim),
`make rtl_test` (the logic's Icarus benches), `make rtl_synth` (Yosys), `make corners` (every bench
at every corner). `make model`, `make layout`, `make drc`, `make lvs`, `make pex` and `make datasheet`
are not built yet and fail saying so; `make mc SEED=7` likewise.

The project needs the `signoff` command, the sign-off tool of this kind of machine, with ngspice 45
(d_cosim with Icarus), Icarus Verilog, xschem and Yosys, and the kit under `$PDK_ROOT/ihp-sg13g2`.
The last line of `signoff run` decides: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`; it is not a sign-off.

## Port contract

- AVDD and DVDD 1.08 to 1.32 V (DVDD equal to AVDD), 0 to 85 C.
- PD (1 = off) must be high while AVDD, DVDD and CLK_REF come up, and until all three are valid:
  PD high is the logic's only reset (there is no power-on reset; design review S4). The wake bench
  ramps both supplies from 0 with PD high and shows the bias starting.
- After PD falls, the logic holds PRESET for 40 CLK_REF cycles and raises READY at 100: decisions
  are valid from READY on.
- CHIP (1 = carrier on) is valid while CHIP_STB is high for one CLK_REF cycle; the four preamble chips
  are strobed once the preamble's phase is known, on every other cycle, then each data chip about
  12 us after it ends. WAKE is driven 0 (the address match is not built yet).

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

    xschem/       leaf cells: wur_bias, wur_det, wur_amp, wur_osc (generated by tools/schem)
    spice/        wur_afe (the front end), wur_xing (stdcell crossings), coil, wur_rfpad
    rtl/          wur_logic.sv, wur_logic_cosim.sv (one input and one output vector for d_cosim)
    benches/      rx.sp, wake.sp + listen.sp (run by wake.py), pd.sp, amp_loop.py; receiver.inc
                  and logic.inc hold the whole receiver and the logic as every bench drives them
    wur/          measurements (Python, numpy): raw files, edges, line-fit frequency, chips, loop gain
    tests/        pytest cases of the measurements; tests/rtl: the logic's Icarus benches
    signoff/      wur.toml, the locked wur.limits.toml, pending
    doc/          design_review.rst (the review table), design_notes.md (failures, causes, fixes)
