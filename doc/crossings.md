# Amplifier step, crossings and mismatch sweep

Runs outside CI: the amplifier-plus-oscillator step of design review R1 (bench `step`), each block's
shortest bench at the specification's crossings ("The check that CI runs on every landing": slow and
cold; fast and hot at low supply; passives against transistors), and a wider mismatch sweep than CI's.
Every figure below is from ngspice 45, one thread a run, on the **schematic** netlists of the four leaf
cells (xschem, `make netlist`) with the hand-written levels of spice/; nothing here is extracted.

The design was changing while these runs were made, so each run names the design it simulated: a
12-digit SHA-1 over the four cells' netlists, spice/ and benches/ that `python3 -m wur.crossings`
prints and writes beside each figure (build/crossings/figures.csv). All figures below are on design
**491ad8737849** (88 MOS instances in a whole-receiver netlist, mos_count), except the step bench's
three corner runs, which ran on design 2f98e8125c6a: the same four cell netlists and spice/ files,
with only benches/amp_loop.py older (the step's tt figures repeat to the last digit on 491ad8737849).

## Amplifier and oscillator, VDET stepped by +1 mV (design review R1)

`benches/step.py` (command bench, signoff/wur.toml `step`, no row): bias, detector with the RF off
(coil, RF pad and a 50-ohm source at RFIN), a copy of spice/wur_afe.spice with one bench source in
series between the detector's output VDET and the amplifier's input, oscillator with its five taps
loaded by the logic's stdcell inputs (spice/wur_xing.spice), PD low and PRESET from bench sources into
the kit buffers. It starts at the preset operating point, releases PRESET at 1 us, reads the ring over
4 to 11 us, steps the source by +1 mV at 11 us (2-ns edge) and reads it again over 14 to 21 us:
`tran 50n 21.2u 0 2n` under the header's trap, reltol 1e-3, trtol 1. Frequency: TAP0's rising edges
at AVDD/2, a line fit of edge time against edge index in each window (as wake). The bench fails unless
the step reaching the amplifier's input is within 5% of 1 mV (the detector has recovered from the
charge the step pulls through C_in) and VCTRL moves less than 5% of its step between the halves of the
second window.

Command: `signoff sim signoff/wur.toml step --corner tt,slow_cold,fast_hot -j 2 --out build/step/final`
(signoff: "Schematic of wur_amp, wur_bias, wur_osc, wur_det"); the crossings from `make crossings`.

| corner or crossing | f before (MHz) | f after (MHz) | shift (%/mV of VDET) | VCTRL step (mV) | amplifier gain | ring gain (%/mV of VCTRL) | VCTRL at rest (mV) | VREF (mV) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.5631 | 6.1769 | **+35.37** | -18.659 | -18.66 | -1.895 | 904.75 | 905.75 | 37.0 |
| slow_cold | 3.5272 | 4.9023 | **+38.99** | -18.919 | -18.92 | -2.061 | 724.41 | 724.70 | 36.6 |
| fast_hot | 6.3189 | 7.8687 | **+24.53** | -16.536 | -16.54 | -1.483 | 1109.3 | 1112.8 | 40.5 |
| ss_cold_typ | 3.8501 | 5.3475 | **+38.89** | -18.891 | -18.90 | -2.059 | 721.77 | 722.03 | 36.7 |
| ff_hot_low | 6.6942 | 8.2655 | **+23.47** | -15.511 | -15.51 | -1.513 | 873.71 | 877.43 | 41.3 |
| ss_pass_bcs | 4.9364 | 6.6436 | **+34.58** | -18.787 | -18.79 | -1.841 | 854.72 | 855.36 | 40.9 |
| ff_pass_wcs | 4.0723 | 5.5205 | **+35.56** | -18.365 | -18.37 | -1.937 | 956.18 | 957.63 | 37.0 |

- Sign: positive everywhere. A rising VDET raises the ring's frequency: the amplifier inverts (VCTRL
  falls 15.5 to 18.9 mV for 1 mV) and the PMOS control device MCTL runs faster on a lower VCTRL, so
  a carrier now raises the frequency (doc/design_notes.md, wur_amp 10). The logic takes the sign from
  the preamble.
- Size: 35.4 %/mV at tt against the chain's product of about 37 %/mV that design review R11 asks to
  keep at every corner; 24.5 %/mV at fast_hot and 23.5 %/mV at ff_hot_low, where both factors fall:
  the amplifier's gain is 16.5 and 15.5 (the plan's 20 +-3 asks at least 17) and the ring's gain 1.48
  and 1.51 %/mV (the plan asks 2 to 3 %/mV; met only at slow_cold and ss_cold_typ, 2.06 %/mV).
- The step reached the amplifier's input as 0.9997 to 0.9998 mV in every run, and VCTRL moved at most
  0.023 mV (fast_hot) between the halves of the second window.
- CPU time 37 to 41 s a run (mos_count 88), against the 2 CPU-minutes a corner planned for it.

## Crossings

signoff's corners are the locked three, and an included corner would run every row there in CI, so
`make crossings` runs `python3 -m wur.crossings --out build/crossings -j 2`: for each crossing it writes
the model header the way `signoff sim` writes a corner's (the kit's cornerMOSlv, cornerMOShv,
cornerRES, cornerCAP, cornerHBT and cornerDIO sections, the bond-pad library, `.option seed=1` with
signoff/wur.toml's [spice] options, the stdcell include, temperature, vdd and dvdd), and runs each bench
of signoff/wur.toml as signoff does: a command bench with SIGNOFF_HEADER, SIGNOFF_NETLIST (the four
schematic netlists), SIGNOFF_DIR and SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _SEED, _DVDD; a deck as
header + `.include cells.spice` (the leaf cells and the kit stdcells the deck uses) + the deck with its
`$ROOT` includes inlined + vdd and dvdd, then its post script. Two runs at a time, one thread each.

| crossing | MOS | supply | temperature | rppd, cap_cmim | HBT | diodes | why |
|---|---|---|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | 0 C | typ | typ | ss | slow and cold with typical passives (slow_cold has worst-case ones) |
| ff_hot_low | ff | 1.08 V | 85 C | bcs | bcs | ff | fast and hot at low supply (fast_hot at 1.08 V) |
| ss_pass_bcs | ss | 1.2 V | 27 C | bcs | typ | ss | slow transistors, low resistors and capacitors |
| ff_pass_wcs | ff | 1.2 V | 27 C | wcs | typ | ff | fast transistors, high resistors and capacitors |

The runner was checked against `signoff sim` on the same netlists: at tt, amp_loop and step gave the
same figures to the printed digit as `signoff sim signoff/wur.toml amp_loop step --corner tt
--schematic` (pm_deg 103.7, gain_db 25.4, step_shift_pct_per_mv 35.367); pd at fast_hot on the
cells of an earlier state (before wur_amp and wur_bias got their power-down headers) gave
idd_na = 1219.0, the figure of the sign-off run then in progress on those cells.
signoff's three corners in the tables below are the runner's (`python3 -m wur.crossings --only
tt,slow_cold,fast_hot --benches amp_loop,start,pd --out build/crossings/corners`).

Figures of `make crossings` on design 491ad8737849 (16 of 16 runs gave figures, exit 0):

**amp_loop** (limit: amp_pm >= 55 deg; the plan's budgets: open-loop gain >= 45 dB, closed-loop gain
20 +-3 = 24.6 to 27.2 dB, high-pass <= 100 Hz, low-pass >= 250 kHz)

| figure | tt | slow_cold | fast_hot | ss_cold_typ | ff_hot_low | ss_pass_bcs | ff_pass_wcs |
|---|---|---|---|---|---|---|---|
| pm_deg (worse mode) | 103.70 | 107.07 | 104.97 | 104.83 | 101.76 | 101.50 | 105.71 |
| pm_listen_deg | 103.70 | 107.07 | 107.48 | 104.83 | 112.45 | 101.50 | 105.71 |
| pm_preset_deg | 111.01 | 113.32 | 104.97 | 110.67 | 101.76 | 108.03 | 112.29 |
| a0_db | 49.24 | 51.32 | **39.61** | 51.11 | **36.80** | 50.27 | 47.24 |
| gain_db | 25.40 | 25.53 | **24.27** | 25.52 | **23.68** | 25.47 | 25.25 |
| loop_gain_db | 22.72 | 24.80 | 13.08 | 24.59 | 10.25 | 23.74 | 20.73 |
| ugf_hz | 814,500 | 663,700 | 635,000 | 742,800 | 401,400 | 898,900 | 683,200 |
| hp_hz | 0.32 | 0.016 | 72.5 | 0.019 | 70.3 | 0.048 | 4.50 |
| lp_hz | 860,200 | 653,900 | 755,800 | 756,400 | 518,100 | 969,900 | 714,200 |
| cpu_s | 3.09 | 2.57 | 2.29 | 2.76 | 2.54 | 2.83 | 2.24 |

**start** (limit: bias_start and bias_start_mismatch <= 20 us)

| figure | tt | slow_cold | fast_hot | ss_cold_typ | ff_hot_low | ss_pass_bcs | ff_pass_wcs |
|---|---|---|---|---|---|---|---|
| bias_settle_us | 1.067 | 1.465 | 0.901 | 1.351 | 0.913 | 1.034 | 1.120 |
| cpu_s | 23.95 | 21.38 | 31.74 | 17.61 | 32.55 | 23.49 | 17.26 |

**pd** (limit: pd_current <= 100 nA at fast_hot; stretch 20 nA)

| figure | tt | slow_cold | fast_hot | ss_cold_typ | ff_hot_low | ss_pass_bcs | ff_pass_wcs |
|---|---|---|---|---|---|---|---|
| idd_na | 6.74 | 5.25 | 37.20 | 4.77 | 31.96 | 4.93 | 11.62 |
| cpu_s | 59.4 | 52.3 | 82.7 | 49.2 | 75.6 | 56.3 | 45.1 |

**step**: the table of the section above.

Against the rows and the plan:

- Every block works at every crossing: the reference starts in 0.91 to 1.35 us, the amplifier is
  stable in both modes (101.5 to 112.5 deg), the ring runs at 3.85 to 6.69 MHz (the plan's 2.5 to
  8 MHz), the power-down current is 4.8 to 32 nA.
- Not met (plan budgets, no locked row): the amplifier's open-loop gain is 36.8 dB at ff_hot_low
  and 39.6 dB at fast_hot against >= 45 dB, and its closed-loop gain 23.68 dB (15.3x) and 24.27 dB
  (16.3x) against 24.6 to 27.2 dB: fast and hot is the amplifier's worst case, and low supply makes it
  worse. The ring's gain is under 2 %/mV everywhere but slow_cold and ss_cold_typ (step table).
  The power-down current at ff_hot_low (32.0 nA) is above the 20 nA stretch, which is judged at
  fast_hot only (37.2 nA there).
- Passives against transistors: ss_pass_bcs gives the lowest phase margin of all seven runs (101.5
  deg, listen) with the highest unity-gain and low-pass frequencies (899 kHz, 970 kHz); every other
  figure of ss_pass_bcs and ff_pass_wcs lies within the three corners' spread (pd at ss_pass_bcs,
  4.9 nA, just under it).

Failures, kept:

- `make crossings` at 11:59 to 12:04 on design 2f98e8125c6a (amp_loop.py with a 0.1 TOhm resistor
  as its DC aid): amp_loop at ff_pass_wcs failed, "listen mode: no DC operating point (gmin and source
  stepping failed; the pseudo-transient fallback is not a solution)"; the fallback had landed at
  VCTRL = 1.196 V, VX = 0.791 V, VP = 1.081 V. The same listen deck, operating point only, converged
  with the aid at 10 GOhm (VCTRL 0.955 V) and at 1 TOhm (0.953 V): a solver failure at that aid, not a
  latched amplifier. The present amp_loop (a 1e15 H inductor as its DC aid) gives figures there. That
  sweep's step, start and pd figures equal those above; its amp_loop figures under the resistor aid
  were these (the aid's 10 pS sets the high-pass floor at ss_cold_typ and ss_pass_bcs):

  | amp_loop, 0.1 TOhm aid | pm_deg | pm_listen_deg | pm_preset_deg | a0_db | gain_db | loop_gain_db | ugf_hz | hp_hz | lp_hz |
  |---|---|---|---|---|---|---|---|---|---|
  | ss_cold_typ | 104.50 | 104.50 | 110.67 | 51.20 | 25.52 | 24.68 | 732,800 | 6.95 | 746,000 |
  | ff_hot_low | 101.76 | 108.24 | 101.76 | 39.37 | 24.22 | 12.85 | 548,900 | 93.3 | 656,500 |
  | ss_pass_bcs | 101.14 | 101.14 | 108.03 | 50.41 | 25.48 | 23.88 | 885,400 | 7.70 | 953,800 |
  | ff_pass_wcs | failed | | | | | | | | |

  The two aids differ most at ff_hot_low: 2.6 dB of open-loop gain and 0.5 dB of closed-loop gain.
- The first `make crossings` (11:49 to 11:57) is not recorded: the cells' netlists and
  spice/wur_afe.spice changed while it ran (wur_amp's enable port became ENB), so its runs simulated
  two designs. Since then the runner reads the cells once and fails every run of a sweep during which
  the design's hash changes.

## Mismatch sweep

`make mc SEED=7` runs `signoff sim signoff/wur.toml amp_loop start step --corner tt --samples 20
--seed 7 --schematic -j 2 --out build/mc/seed7`: signoff can take a chosen seed (`--seed`), and with 7
it draws samples 70001 to 70020 (the kit's *_mismatch sections, `.option seed=70001` and on in each
header); `python3 -m wur.mc build/mc/seed7` then reads every run's figures and writes
build/mc/seed7/summary.md. Design 491ad8737849, schematic; 12:15 to 12:26, exit 0. Nominal: the tt
run of the same sweep (amp_loop) or of the crossings' check (step, start).

| bench | figure | samples | min | max | mean | nominal |
|---|---|---|---|---|---|---|
| amp_loop | pm_deg | 20 | 102.73 | 105.09 | 103.77 | 103.70 |
| amp_loop | pm_preset_deg | 20 | 109.87 | 112.32 | 111.04 | 111.01 |
| amp_loop | a0_db | 20 | 48.90 | 49.67 | 49.26 | 49.24 |
| amp_loop | gain_db | 20 | 25.37 | 25.44 | 25.40 | 25.40 |
| amp_loop | loop_gain_db | 20 | 22.37 | 23.16 | 22.74 | 22.72 |
| amp_loop | ugf_hz | 20 | 722,500 | 887,800 | 807,050 | 814,500 |
| amp_loop | hp_hz | 20 | 0.2965 | 0.3403 | 0.3156 | 0.32 |
| amp_loop | lp_hz | 20 | 758,700 | 936,500 | 851,325 | 860,200 |
| amp_loop | cpu_s | 20 | 2.42 | 4.06 | 2.81 | 2.90 |
| start | bias_settle_us | 20 | 1.0345 | 1.0984 | 1.0673 | 1.0673 |
| start | cpu_s | 20 | 15.34 | 29.75 | 22.22 | 23.95 |
| step | step_shift_pct_per_mv | 20 | +30.54 | +37.67 | +35.05 | +35.37 |
| step | f_before_mhz | 20 | 3.5253 | 5.4665 | 4.5016 | 4.5631 |
| step | f_after_mhz | 20 | 4.8076 | 7.2594 | 6.0722 | 6.1769 |
| step | vctrl_step_mv | 20 | -18.716 | -18.617 | -18.666 | -18.659 |
| step | amp_gain | 20 | -18.72 | -18.62 | -18.67 | -18.66 |
| step | osc_gain_pct_per_mv | 20 | -2.021 | -1.636 | -1.878 | -1.895 |
| step | vctrl_before_mv | 20 | 897.48 | 911.13 | 904.09 | 904.75 |
| step | vref_mv | 20 | 900.54 | 908.61 | 905.41 | 905.75 |
| step | vdet_step_mv | 20 | 0.99969 | 0.99977 | 0.99973 | 0.99973 |
| step | cpu_s | 20 | 31.16 | 41.49 | 36.16 | 37.0 |

No sample failed (20 of 20 in each bench). Mismatch moves the amplifier little (closed-loop gain within
0.07 dB, phase margin within 2.4 deg) and the reference's start-up by 6%, but the ring's resting
frequency by -22% to +21% around its mean of 4.50 MHz. VCTRL rests 4.1 mV below to 2.5 mV above VREF
in the samples (the OTA's offset and the preset's charge), which explains little of that: a line fit
of ln f against VCTRL - VREF over the 20 samples leaves 12% rms. The rest is mismatch inside the
oscillator and between MCTL and VREF's replica, not separated by these runs. The chain's shift keeps
its sign and stays within 30.5 to 37.7 %/mV.
