# Amplifier step, crossings and mismatch sweep

Runs outside CI: the amplifier-plus-oscillator step of design review R1 (bench `step`), each block's
shortest bench at the specification's crossings ("The check that CI runs on every landing": slow and
cold; fast and hot at low supply; passives against transistors), and a wider mismatch sweep than CI's.
ngspice 45, one thread a run. The crossings below are on the present cells with the detector and the
amplifier extracted. The step table and the mismatch sweep are older: they ran on the **schematic**
netlists of an earlier design (491ad8737849, a hash the removed crossings runner printed over the
cells, spice/ and benches/; before the rhigh gate resistors and the quieter bias and detector
mirrors) and were not rerun since; the present step figures at the crossings are in the table of
"Crossings".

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

`make crossings` runs `signoff sim crossings/wur_crossings.toml amp_loop step start pd --corner
ss_cold_typ,ff_hot_low,ss_pass_bcs,ff_pass_wcs --samples 0 -j 2 --out build/crossings`:
crossings/wur_crossings.toml includes signoff/wur.toml (its cells, benches, options and the locked
corners and rows) and adds the crossings as [[corner]] entries, so signoff writes each crossing's model
header as it writes a locked corner's. It lies outside signoff/, so `make test` does not run it. The
benches simulate the drawn detector and amplifier as extracted (reduced by wur/reduce.py) with the
schematic bias and oscillator, as in CI.

| crossing | MOS | supply | temperature | resistors, capacitors | HBT | why |
|---|---|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | 0 C | typical | typical | slow and cold with typical passives (slow_cold has worst-case ones) |
| ff_hot_low | ff | 1.08 V | 85 C | bcs | bcs | fast and hot at low supply (fast_hot at 1.08 V) |
| ss_pass_bcs | ss | 1.2 V | 27 C | bcs | typical | slow transistors, low resistors and capacitors |
| ff_pass_wcs | ff | 1.2 V | 27 C | wcs | typical | fast transistors, high resistors and capacitors |

Figures of `make crossings CROSSINGS_J=3` on the cells of the commit that adds this table (the rhigh
gate resistors, the degenerated 1:1 detector mirrors at 0.5 uA, the quieter bias), 16 of 16 runs, exit 0:

| figure | ss_cold_typ | ff_hot_low | ss_pass_bcs | ff_pass_wcs | limit or budget |
|---|---|---|---|---|---|
| amp_loop pm_deg (worse mode: preset) | 83.25 | 94.73 | 88.67 | **73.36** | row amp_pm >= 55 deg |
| amp_loop pm_listen_deg | 125.66 | 125.57 | 124.77 | 109.05 | |
| amp_loop a0_db | 51.42 | **43.33** | 50.58 | 48.63 | budget >= 45 dB |
| amp_loop gain_db | 25.52 | 24.82 | 25.47 | 25.34 | budget 24.6 to 27.2 dB (20 +-3) |
| amp_loop hp_hz | 0.0139 | 78.93 | 0.0410 | 4.41 | budget <= 100 Hz |
| amp_loop lp_hz | 674,800 | 933,400 | 862,100 | 730,600 | budget >= 250 kHz |
| step: shift (%/mV of VDET) | +38.90 | +27.13 | +34.60 | +36.03 | plan: chain about 37 %/mV |
| step: amplifier gain; ring gain (%/mV of VCTRL) | -18.90; -2.06 | -17.57; **-1.54** | -18.79; -1.84 | -18.56; -1.94 | ring budget 2 to 3 %/mV |
| step: f before / after (MHz) | 3.816 / 5.300 | 6.437 / 8.184 | 4.890 / 6.582 | 4.019 / 5.467 | f0 2.5 to 8 MHz |
| start bias_settle_us | 1.075 | 0.599 | 0.758 | 0.715 | row bias_start <= 20 us |
| pd idd_na | 4.87 | 36.88 | 5.04 | 12.18 | row pd_current <= 100 nA (stretch 20: missed at ff_hot_low) |
| cpu_s: amp_loop / step / start / pd | 1.4 / 17.0 / 9.5 / 22.1 | 1.2 / 18.3 / 18.3 / 32.0 | 1.3 / 18.4 / 12.4 / 28.0 | 1.1 / 15.9 / 10.8 / 23.3 | |

- Every locked row that these benches judge holds at every crossing. The amplifier's preset-mode
  margin is lowest at ff_pass_wcs (73.4 deg): it fell from about 110 deg with the detector's sinks
  at 0.5 uA (doc/design_notes.md, "The chain's noise" 10), still 18 deg over the row.
- The plan's budgets missed there: the open-loop gain at ff_hot_low (43.3 dB, against 36.8 dB on the
  earlier schematic cells) and the ring's gain at ff_hot_low and at the other crossings below
  2 %/mV (pending: budget-amp-gain, budget-osc-gain).
- A failure on the way, mended: pd at ss_cold_typ first stopped with "timestep too small" in its
  operating point (supplies steady from t = 0); pd's supplies now ramp from 0 with PD high, as in rx
  and start (doc/design_notes.md, whole receiver 15). After the mend pd at fast_hot reads 42.578 nA
  as before.
- Not run at the crossings: rx, wake, noise and rfin (the whole receiver and the design figures are
  run at the three locked corners only).

The figures of the earlier runner (wur/crossings.py, removed with design review R24) on the earlier
schematic cells are in the project's history.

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
