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
                         |  mixing NMOS followers  PMOS-input OTA      starved ring       |    logic (DVDD)
                         |        ^ IDET1,2          ^ IAMP, VREF        ^ IOSC           |       |
                         |        +--------[wur_bias] beta multiplier on rppd-+           |       v
                         +------------------------------------------------------------+  wur_logic
  PD (1 = off) -> stdcell buffer -> EN, ENB (two inv_1) -> every block; PD -> logic    CLK_REF 1 MHz -> logic  (RTL)
  PRESET <- logic (through a stdcell buffer)                     CHIP, CHIP_STB, READY, WAKE <-
```

A carrier raises VDET, the inverting amplifier lowers VCTRL, and VCTRL drives the ring's NMOS
starving device, so **a carrier lowers the oscillator frequency**: fewer edges on an "on" chip. The
logic takes "on" as the direction of the first departure from its idle count and never assumes it.

## Status

The whole receiver exists at transistor level at every corner: the four leaf cells as xschem
schematics drawn by hand on the kit's devices, the front end and crossing cells in hand-written SPICE,
the detection logic in SystemVerilog (preset and ready timing, edge counting, preamble search, chip
decisions; Manchester bits, the address match and WAKE are not built yet), and a bench for every
transistor row of the specification. It is not signed off: rx, the whole receiver deciding a packet,
needs about 4,000 s of CPU, past its 60-minute time-out, so its rows go unmeasured in CI (run to its
end outside CI it decides 8 of 8 chips at every corner); the amplifier's closed-loop gain falls to
4 at fast_hot (design review R11), so the shift there misses its row; nothing is drawn yet; there is no
model yet. Every row not met, and every part of the specification not built, stands in
`signoff/pending`, which CI prints.

## Results

Every figure below is from ngspice on the **schematic** netlists (xschem) of the four leaf cells, with
the kit's stdcells at the crossings, the coil and the RF pad; nothing is drawn or extracted yet, and
there is no model yet. "signoff sim" runs are single runs of one bench (`signoff sim signoff/wur.toml
BENCH --corner C`) on the cells of this commit; "CI run" is `bash .ci/run` on a clean clone of commit
b59f0f6 (these cells and benches) with an empty HOME: SIGNOFF OPEN, 7 of 17 rows met (power,
pd_current, amp_pm, bias_start, bias_start_mismatch, logic_bench, logic_reset), every other row in
`signoff/pending`; 36 pytest cases passed; 4318 s of wall time on 8 cores, rx's six runs ending at
their 60-minute time-out.

| row (limit) | bench | corner | figure | source, run |
|---|---|---|---|---|
| analog supply power (<= 24 uW) | wake | tt | 9.72 uW (budget 19.2 uW); slow_cold 6.37, fast_hot 15.84 uW | schematic; signoff sim and CI run |
| power-down current (<= 100 nA) | pd | fast_hot | 35.8 nA (budget 50 nA met) | schematic; signoff sim and CI run |
| oscillator frequency 100 us after enable (within 2% of settled) | wake | tt, slow_cold, fast_hot | 0.62%, not decided, 0.06% (f100 5.277, 6.008, 5.355 MHz; settled 5.244, 6.001, 5.358 MHz); at slow_cold the settled reference's VCTRL moves 1.49 mV between two solver tolerances (about 3.7% of frequency), so the figure (0.12%) is printed as undecided | schematic; signoff sim and CI run |
| reference start-up, 1% (<= 20 us) | wake | tt, slow_cold, fast_hot | 0.86, 1.00, 0.73 us | schematic; signoff sim and CI run |
| reference start-up, 5 mismatch samples (<= 20 us) | start | tt | 0.835 to 0.877 us | schematic; signoff sim and CI run |
| amplifier phase margin, worse mode (>= 55 deg) | amp_loop | tt, slow_cold, fast_hot | 108.4, 110.7, 112.0 deg | schematic; signoff sim and CI run (the bench adds 1 TOhm at the amplifier's two pA-held inputs to define its operating point; doc/design_notes.md) |
| amplifier open-loop gain (budget >= 45 dB) | amp_loop | tt, slow_cold, fast_hot | 42.0, 54.1, 14.5 dB | schematic; signoff sim |
| amplifier closed-loop gain (budget 20 +-3 = 24.6 to 27.2 dB) | amp_loop | tt, slow_cold, fast_hot | 24.65, 25.66, 12.07 dB; high-pass 95, 26, 365 Hz | schematic; signoff sim |
| chips correct at -50 dBm (8 of 8) | rx | tt, slow_cold, fast_hot | 8 of 8 at each (chips read 10101001) | schematic; ngspice on the decks that `signoff sim signoff/wur.toml rx --corner C` wrote, run to their end after signoff's parent process was stopped before its 60-minute time-out (the same deck, cells and post-processing, `python3 -m wur.post rx`) |
| frequency shift, carrier on against off (>= 20%) | rx | tt, slow_cold, fast_hot | 35.4%, 51.8%, 5.1% (missed at fast_hot: design review R11); carrier-on chips 3.412, 2.895, 5.088 MHz against 5.279, 6.017, 5.360 MHz off | schematic, the same runs (the row asks for the extracted core) |
| chips correct, 3 mismatch samples | rx | tt | not measured: in the CI run the three samples time out at 60 minutes, and they were not run to their end outside it | CI run |
| packet miss rate at -60 dBm (<= 1%) | per | tt | no bench: the model is not built | - |
| model agreement (<= 10%) | agree | tt | no bench: the model is not built | - |
| logic bench failures (0) and reset unknowns (0) | logic | - | 0 failures of 2957 checks; 0 unknowns | Icarus RTL; CI run |
| flow violations and slack | flow | - | no flow script yet | - |

Stretch rows (printed, gating nothing): power-down current 20 nA: 35.8 nA at fast_hot, missed; -65 dBm
sensitivity: no model yet.

### CPU time

One thread, this machine, each bench's cpu_s (ngspice's own CPU time; wall time is longer when the
machine is shared); mos_count is the MOS instances in the whole simulated netlist, which set the cost
of a time point. Runs as in the table above.

| bench | what it simulates | tt | slow_cold | fast_hot | plan |
|---|---|---|---|---|---|
| rx | 202 us of the receiver, 40 us of it -50 dBm carrier (136 MOS) | 4108 s | 3984 s | 4171 s | 2,400 s |
| wake | listening DC point, 15 us listen deck, 112 us wake deck (136 MOS) | 561 s (4 + 64 + 494); CI 482 s | 482 s; CI 409 s | 582 s; CI 500 s | 540 s |
| start | 25 us of the receiver powering up (136 MOS) | 80 s; 62 to 80 s in 5 mismatch samples (CI 63 to 70 s) | - | - | 120 s |
| pd | 95 us of the receiver, 50 us enabled (136 MOS) | - | - | 257 s; CI 240 s | 180 s |
| amp_loop | the amplifier's loop AC in two modes | 4.8 s | 4.5 s | 4.7 s | 60 s |
| logic | the Icarus benches of the RTL | about 35 s | - | - | 120 s |

The rx figures come from three runs side by side with the CI run below (nine to eleven ngspice runs
on the eight cores, and the host took up to a fifth of the CPU: each run got 55 to 70% of a core).
The carrier costs about 0.5 s of CPU a MOS instance a microsecond or more (about 19,000 time points a
microsecond, 2.65 Newton iterations a point, about 11 us a MOS instance an iteration), so rx needs
about 4,000 s at 136 instances on this machine under load; the plan's 40-minute rx needs about 90
instances or fewer (doc/design_notes.md, whole receiver 7).

## Use

    make sim CORNER=tt      # the whole receiver at one corner (bench rx): chips_ok, shift_pct
    make test               # pytest, then `signoff run` on every configuration in signoff/, then
                            # the open rows of signoff/pending (this is what CI runs: .ci/run)

Other targets: `make netlist` (xschem schematics to SPICE in build/xschem), `make rtl` (the logic for
d_cosim),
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
  12 us after it ends. WAKE is driven 0 (the address match is not built yet). A packet may start
  right after READY: rx sends its first chip 1.9 us after READY.
- TAP[4:0] swing on AVDD and are low while PD is high; each drives one stdcell input on DVDD.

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
    spice/        wur_afe (the front end), wur_xing (stdcell crossings), coil, wur_rfpad
    rtl/          wur_logic.sv, wur_logic_cosim.sv (one input and one output vector for d_cosim)
    benches/      rx.sp, start.sp, pd.sp (decks, figures by wur/post.py); wake.py (with wake.sp and its
                  listen and DC decks), amp_loop.py (command benches); receiver.inc and logic.inc
                  hold the whole receiver and the logic as every bench drives them
    wur/          measurements (Python, numpy): raw files, edges, line-fit frequency, chips, loop gain
    tests/        pytest cases of the measurements; tests/rtl: the logic's Icarus benches
    signoff/      wur.toml, the locked wur.limits.toml and core.limits.toml, pending
    doc/          design_review.rst (the review table), design_notes.md (failures, causes, fixes)
