# Amble-wake design notes

Each design failure met so far, with its cause and its fix (or "open" where none is in yet). Figures
are ngspice runs of the schematic netlists (xschem) with the kit's models unless a note says
otherwise; corners as in the specification (tt; slow_cold = ss, res_wcs, cap_wcs, 1.08 V, 0 C;
fast_hot = ff, res_bcs, cap_bcs, 1.32 V, 85 C). Block runs named here are design aids outside the
project's benches; the benches' own figures are in README.

## Whole receiver and benches

1. **The benches' CPU time is far over the plan's budget.** Seen: 15 us of the whole receiver (pd
   deck, tt, gear, reltol 1e-4, 2-ns maximum step) took 291 s of CPU; with the oscillator running,
   about 900 to 2000 accepted time points a microsecond, 4.5 Newton iterations each, 1.5 to 2 ms an
   iteration (ngspice's "rusage all": 91% of the time in device loading, about 190 PSP transistors).
   Cause: the current-starved ring and its tap and crossing buffers give about 30 transitions a
   5-MHz period, each resolved by the solver's iteration-count step control (the kit's PSP models,
   loaded through OSDI, add no truncation-error estimate, so "trtol" does not move these steps);
   every point evaluates every transistor. Partly fixed: trapezoidal integration at reltol 1e-3 and
   no forced maximum step halve it (7-us pd runs: 54 s against 133 s with gear at reltol 1e-3, 220 s
   at 1e-4). Open: the whole-receiver benches still need about 8 to 12 s of CPU a microsecond while
   the ring runs; see README for each bench's CPU time.
2. **Automatic time steps skipped the carrier.** Seen: coil + pad + wur_det with a -50 dBm carrier for
   2 us (tt), trapezoidal at reltol 1e-3 with no maximum step: 309 time points, detector step 66 uV
   against 1.88 mV; gear at reltol 1e-3 likewise (0.39 mV). Cause: the step grew past the carrier's
   period and the truncation estimate saw an aliased, smooth waveform. Fix: trtol = 1 (the carrier's
   charge on the linear capacitors then holds the step near T/17): 1.879 mV against 1.864 mV (gear,
   reltol 1e-4, T/40) and 1.939 mV (trapezoidal, reltol 1e-4, T/40). A forced maximum step of T/15
   with gear read 1.559 mV (16% low: gear damps the carrier) and could not be used anyway: it holds
   over the whole run, about two million points for rx. Breakpoint markers (pulse sources at T/12)
   forced tiny steps after each corner and read 24% high; a 1-V copy of the carrier on a separate
   capacitor gave 7 points a period and read 35% low; neither is used.
3. **The carrier costs most of rx.** With trtol = 1 the carrier takes about 17 points a period, so the
   40 us of carrier in rx (35,000 periods) is about 600,000 points of the whole receiver. Measured:
   rx at tt, run to its end outside CI, took 7058 s of CPU (839,000 time points; about 100 s a
   microsecond of carrier) and decided 8 of 8 chips (first cut, 186 MOS instances). Open: rx still
   takes longer than its time-out, now 60 minutes; see note 7, README and signoff/pending.
4. **A command bench's netlist held one cell.** Seen: wake as a command bench with cell = "wur_bias"
   failed with "unknown subckt ... wur_det". Cause: signoff writes only the cells that `cell` names
   into SIGNOFF_NETLIST. Fix: `cell` lists every leaf cell the bench instantiates.
5. **d_cosim with scalar address pull-ups.** Seen: "Scalar connection expected, [ found" at the
   address bits. Cause: d_pullup and d_pulldown take one scalar output. Fix: one pull-up and one
   pull-down node, wired to the logic's address inputs bit by bit.
6. **The settled frequency of osc_settle (the first attempt; see note 9).** The plan compared the frequency 100 us after enable
   with the one 400 us after enable in the same run; with a high-pass of at most 100 Hz (time constant
   at least 1.6 ms) both still carry the preset error, so a large error would read small (design
   review S2). Tried: a second deck starting the same receiver at its listening operating point (PD
   and PRESET low, the pseudo-resistors' DC solution) to give the settled frequency. Seen: at tt and
   slow_cold ngspice's operating point failed (gmin and source stepping failed, "timestep too small"
   in its transient fallback), and it fails with PRESET high too: the enabled ring has no operating
   point that Newton's method finds, and the amplifier's inputs are held by pA. A 410-us run would
   cost about 100 CPU-minutes. So osc_error_pct is not measured yet (signoff/pending); the wake bench
   prints the frequency 100 us after enable (f100_mhz). Evidence from the wake runs (signoff sim,
   schematic, 112 us): VCTRL - VREF after the preset release is -0.18 mV at tt, -0.05 mV at slow_cold
   and -0.41 mV at fast_hot from 50 to 110 us (no drift seen over that time), about 0.4%, 0.1% and 0.7%
   of frequency at the ring's gain: an estimate, not the row's figure. The wake run itself now ends
   107 us after enable (it took 1723 s of CPU at tt under load).

7. **rx still runs past its time-out after the first cost cuts (fixed by note 10).** Cuts made (design review
   R10): each tap now drives the logic's first stdcell as its input capacitance (the five buf_1 at
   the taps left the simulation), the ring's tap buffers became one NOR each (was a NAND and an
   inverter) and its five dummy switches went, the packet starts 1.9 us after READY and rx ends at
   202 us: 186 MOS instances in the whole netlist became 151. Measured (tt, one thread): 30 us of
   the receiver without carrier took 223 s of CPU with the NAND and inverter taps and 106 s with the
   NOR taps (two decks side by side, same load); pd at fast_hot 1072 s -> 247 s; wake (wake run
   alone) 1870 s -> about 480 s. But rx at tt still did not finish inside its 60 minutes in a
   `signoff sim` run (3339 s of CPU at its time-out, nine runs on the eight cores). Cause: the
   carrier itself. A deck with 3 us of -50 dBm carrier at 7 to 10 us (166 MOS instances) took 324 s
   of CPU, the same on an idle machine as on a loaded one: about 19,000 time points a microsecond
   (26% of them rejected by the truncation test), 2.65 Newton iterations a point and 1.8 ms an
   iteration, about 11 us a MOS instance an iteration: 0.5 s a MOS instance a microsecond of
   carrier, about 3,000 s at 151 instances over 40 us, plus about 400 s of ring before READY (an
   estimate that came out low: the whole rx measured about 4,100 s at 136 instances, below).
   The carrier needs these steps (note 2; the plan's review R17), so what is left is the instance
   count: a 40-minute rx needs about 90 MOS instances in the whole netlist, a redesign of the cells
   (pending: budget-cpu). A second cut removed the cells' local EN inverters (every cell now takes
   ENB from wur_afe, where two inv_1 make EN and ENB) and gave the five tap NORs one shared ENB
   header: 136 MOS instances. Run to its end outside signoff's time-out (the decks `signoff sim`
   wrote, side by side with a CI run, nine to eleven runs on the eight cores), rx took 4108 s of CPU
   at tt, 3984 s at slow_cold and 4171 s at fast_hot and decided 8 of 8 chips at each: the cut is
   real but far from enough.
8. **rx's operating point failed at slow_cold.** Seen: "timestep too small" in the pad's ESD diode,
   then the transient operating point failed, with the supplies already up at t = 0 and PD high.
   Fix: rx ramps AVDD and DVDD from 0 over 2 us with the power-down pin high, as wake and start do
   (the port contract's sequence).
9. **The settled listening state for osc_settle (partly fixed).** The wake bench (benches/wake.py) now
   finds the listening state's DC solution (PRESET high, then PRESET low from that point by
   .nodeset, with 1 TOhm aids from VX and VP in these runs only), starts the whole receiver there for
   15 us without XSPICE (.ic on VX and VP, one ring node kicked) and reads the settled frequency by
   the same line fit as f100. Failures on the way: (a) the DC point is not well determined: VX and
   VP carry about 1.5 pA, and Newton stops when VCTRL moves less than reltol x |V|; the point moved
   by up to 0.4 mV of VCTRL with the line order of a cell's netlist and with the tolerance
   (0.42% against 1.33% of osc_error_pct at tt for the same circuit); reltol 1e-5 went to NaN and
   1e-4 fails at slow_cold, so a third point at reltol 3e-4 is run and the VCTRL spread between
   the last two is printed (vctrl_dc_spread_mv). Open: the settled reference is good to a few tenths
   of a mV of VCTRL, about 1% of frequency. (b) At slow_cold the ring's period jitters by 2.5 ns rms
   from the solver (0.4 ns at tt): the two halves of the listen window differ by 0.7%; the settled
   test judges VCTRL, and the frequency drift is printed. (c) A 15-us run ended at 14.9999 us, so a
   5-15 us window fell outside it: the listen run stops at 15.2 us. The preset release itself moves
   VCTRL by 0 to 0.02 mV; the error is the leakage shift through the pseudo-resistors.

10. **rx cost, third cut: fast edges at the taps and devices that do nothing (fixes note 7).**
   The second cut left 136 MOS instances and rx at about 4,100 s. Cause, read from the cells: the
   five tap NORs still gave the ring stretch its fast edges (the ring's own edges are slow), and a
   third of the instances were power-down switches on nodes that sit at their rail anyway when
   nothing feeds them (diode nodes with their source off: IOSC, NO1, NB, VCM, VCP, NC, VCAS, NG,
   VREF, IDET1, IDET2), switches that PRESET already closes while PD is high (the amplifier's two
   ENB switches across the preset switches), the amplifier's IAMP path (an NMOS sink in wur_bias and
   a PMOS diode in wur_amp, 10 devices, to make one PMOS gate voltage that wur_bias already has) and
   the inverter that made ENB from EN (PD itself is ENB). Fix: the ring's nodes are the taps (each
   pulled low in power-down by its own NMOS, so TAP stays low when off, and loaded by its route and
   the logic's first stdcell input: an architecture change, design review R10); the amplifier's tail
   and cascode bias are PMOS copies on wur_bias's gate line PBIAS; the do-nothing switches are gone.
   136 -> 94 MOS instances. Measured (signoff sim, schematic, one bench at a time beside others):
   wake at tt 154 s of CPU (was 561 s; 179 s with the 2-ns largest step of note 11), pd at fast_hot
   91 s (257 s), start 18 s (80 s); rx below.
   Side effects, each measured the same way: the ring's f0 fell to 4.32 MHz at tt with the tap route
   and stdcell input (6.3 fF) on each node in place of the NOR gates, so the starving devices grew
   by a sixth (MPS 7 x 1u/0.37u, MNS 2.35u/0.5u): 5.37 MHz (5.34 MHz with the 2-ns step of note 11);
   listening power 8.69 uW (was 9.72 uW);
   the reference's start 1.40 us (0.86 us: PBIAS now carries the amplifier's tail gates, 64 um2);
   power-down current 37.8 nA at fast_hot (35.8 nA: with every node low, each stage's path to AVDD
   holds one off PMOS starving device); the amplifier's loop unchanged (pm, A0, gain and high-pass
   within 0.3 deg, 0.2 dB, 0.03 dB and 0.3 Hz at tt). rx, with the 2-ns largest step of note 11:
   2,275 to 2,346 s of CPU at tt, slow_cold, fast_hot and three mismatch samples (signoff sim, seven
   runs on the eight cores), 2,134 to 2,324 s in the CI run of f799bf1, which took 2560 s of wall time.

11. **The ring's frequency depended on the solver's step (fixed).** Seen after whole receiver 10:
   wake at slow_cold read osc_error_pct 11.2% (f100 5.369 MHz, settled 4.830 MHz) for a VCTRL 1.36 mV
   apart, where the ring's gain (2.3 %/mV at tt on the first cut's ring) allows about 3%. Cause: with the tap buffers gone the ring's edges are
   all slow, and the truncation test let the steps grow until the simulated frequency moved with them;
   the wake deck's tap bridges (XSPICE) break the steps at each tap crossing, the listen deck has no
   such events. Design-aid runs of the listen deck (15 us, the same operating point, tt / slow_cold /
   fast_hot): 5.356 / 4.829 / 5.870 MHz on the truncation test alone, 5.298 / 5.269 / 5.891 MHz with a
   2-ns largest step, and 5.275 MHz at slow_cold with 0.5 ns; the wake deck at slow_cold, 100-110 us:
   5.344 MHz alone, 5.445 MHz at 2 ns (171 s of CPU for the 112 us). Fix: rx, the wake deck and the
   listen deck run with a 2-ns largest step (within 0.12% of 0.5 ns at slow_cold); wake.py refuses a wake deck that
   steps otherwise.

12. **rx's cost sat in the carrier chips (fixed in part; design review R23, R27).** Seen (rx, tt,
   extracted core, 2-ns largest step; signoff sim): 667,837 accepted and 202,279 rejected time points,
   2,252,697 Newton iterations, 1,611 CPU-s; the four carrier chips held 87% of the points (about
   14,480 a microsecond against 523 to 561 before READY), and stopped decks showed 48.7k iterations a
   microsecond of carrier with a quarter of the steps rejected. Cause: on a sine the truncation test
   lets the step grow into phases where it then rejects it. Tried, no use: a 60-ps largest step at
   trtol 1 (the same iterations: the rejections stay); an `.option` changed between a stop and a
   resume (ngspice does not read it again). Fix (benches/rx.sp): ngspice reads the variables
   nostepsizelimit and xtrtol again at each resume, so rx runs the truncation test alone to 90 us, a
   pacer from 90 us (two 1-nF capacitors on 40-MHz quadrature sines, joined to nothing of the
   receiver) that holds every step under 1.7 ns, and a fixed 70-ps step at trtol 7 in each carrier
   chip (16.5 steps a carrier period). Result at tt: 1,888,919 iterations, 648,886 accepted and 25,781
   rejected points, 1,340 CPU-s (a host running four to five simulations); chips 8 of 8, off chips
   within 0.04% of before, shift 30.51% against 29.22% (the carrier read closer to a fine step).
   Without the pacer the ring read 3.1 to 3.3% low; with it within -0.05 to +0.08% of a 2-ns
   largest step. pd and start without a largest step saved only 1 to 2% (pd takes 5.9 iterations a
   point: Newton convergence, not step size) and stay as they were.
13. **The carrier's detection depends on the step (open).** Seen (stopped rx deck, packet at 20.37 us
   with the amplifier still in preset, 6 us of -50 dBm carrier, tt, extracted core): VDET rose 0.774 mV
   on the truncation test at trtol 1, 0.821 mV at a 75-ps largest step, 0.874 mV at 60 ps, 0.751 /
   0.810 / 0.866 mV at fixed 80 / 70 / 60-ps steps and 1.026 mV at 30 ps. Cause: trapezoidal
   integration at a coarse step lowers the L-match's simulated resonance (Amble-wake tool notes, "The
   carrier needs trtol 1"), and the read depends on where the match sits on its skirt. So every
   bench reads the carrier's effect low (the noise bench's D 8 to 13% low against reltol 1e-4, "The
   chain's noise" 3), which errs on the safe side for the rows; a 30-ps carrier step would about
   double the carrier's cost. Open: choose the carrier step again with the retuned match.
14. **wake paid the 2-ns largest step over its whole 112 us (fixed).** Fix (benches/wake.sp): the
   truncation test alone until 95 us, the 2-ns largest step from there (the frequency windows are at
   95 to 105 us). tt: 144,068 Newton iterations against 228,987, figures within 0.004% (f100 4.55868
   against 4.55849 MHz, power 11.3037 against 11.3036 uW).

15. **pd's operating point failed at a crossing (fixed).** Seen (make crossings on the present cells):
   pd at ss, 1.08 V, 0 C with typical passives stopped with "timestep too small" after gmin stepping
   failed, its supplies steady from t = 0 (the other three crossings and the three corners ran).
   Cause: the same as note 8 for rx: an operating point at full supply with PD high is hard for the
   solver; the detector's new rhigh resistors showed vmax warnings during the gmin steps. Fix: pd's
   supplies ramp from 0 with PD rising with DVDD, as in rx and start: ss_cold_typ 4.87 nA, fast_hot
   42.578 nA against 42.578 nA before (signoff sim of crossings/wur_crossings.toml).

## Bias and oscillator (wur_bias, wur_osc)

Each entry is a design failure met while sizing the two cells, with its cause and its fix. Figures are
schematic simulations (ngspice, kit corners as in "Amble-wake architecture", one thread).

### wur_bias

1. **IAMP read 1.5x its reference.** The first IAMP sink was a plain NMOS copy of the beta multiplier's
   diode M1 (weak inversion, 4u/2u): 515 nA against 339 nA at tt, its drain at 0.72 V against M1's 0.17 V.
   Cause: this kit's lv NMOS gains 25 to 40% of current from 0.2 V to 0.7 V of drain in weak inversion
   (drain-induced barrier lowering), even at L = 4u to 8u. A strong-inversion diode (0.5u/8u) alone still
   read 1.2x. Fix: a half copy of the PMOS reference (2u/8u) into two stacked diodes (MNI, MNIC) and a
   cascoded sink (MA, MAC), which holds MA's drain at MNI's: 256 nA against 251.5 nA at tt.
   Changed later (whole receiver 10): the IAMP sink and the amplifier's PMOS diode are gone; the
   amplifier's tail and cascode bias are PMOS copies of MPB at its W and L on the gate line PBIAS, so
   no NMOS copy stands between them. The amplifier's loop figures moved by less than 0.3 deg and 0.2 dB.
2. **The beta multiplier ran 36% high with R from U_T ln 8.** 215 kOhm gave 339 nA: VR was 72 mV, not 54 mV,
   because M2's drain sits at AVDD - |Vgs(MPB)| while M1's is at its own Vgs (same drain effect as note 1),
   and M1 is in moderate inversion. Fix: RB = 290 kOhm (10 x 0.5u x 55.5u), 251.5 nA at tt. The reference
   is PTAT over the rppd and follows the corners: 196 nA at slow_cold, 351 nA at fast_hot.
3. **Narrow PMOS copies read high.** Half and three-quarter copies made by narrowing W (1u/4u, 1.5u/4u against
   the 2u/4u reference) read 7% and 4.5% high. Fix: ratios by L at the reference's width (2u/8u for the half
   copy) or a trimmed width (MR 1.43u/8u for the VREF replica's 93.75 nA).
4. **Power-down leakage of the wide M2.** Pulling PG to AVDD in power-down puts AVDD on M2's drain; M2
   (W/L = 32, lv NMOS at Vgs = 0) would leak on the order of 100 nA at fast_hot (an lv NMOS of W/L = 0.5
   leaks 8.4 nA at ff, 85 C, 1.32 V; a PMOS of the same size 0.11 nA). Fix: the series PMOS MSB between PG
   and M2, off in power-down; every other branch has an off PMOS or two stacked off NMOS (MAS under MAC,
   the NAND footers and MNCF in the oscillator).

5. **VREF is a PMOS replica now (design review R11).** VREF = AVDD - Vsg of MREP (3.2u/1u, the oscillator's
   MCTL's L at a fifth of its W) fed by MR (2u/4u, 1/8 of M1's W/L, about 30 nA at tt) on the NMOS
   line, now a port (NBIAS) that also biases the amplifier's tail. VREF 0.91 V at tt, 0.72 V at
   slow_cold, 1.11 V at fast_hot (wake, signoff run, schematic). CVR goes to AVDD, to which VREF is
   referred. In power-down the header MPHR cuts MREP and MNVR pulls VREF to AVSS (wur_amp 13). The
   floor copy MDO is MPB's width at three times its length (2u/12u, about 85 nA at tt). A first
   replica of MCTL's size (16u/1u on one unit of M1, about 210 nA) leaked 53 nA at fast_hot in
   power-down.

### wur_osc

5. **A series ceiling at MCTL's source costs a fifth of the gain.** A weak-inversion NMOS limiter in series
   with MCTL, sized for 4x, sits in triode at rest with I/(I_sat - I) = 0.25 of source degeneration: the
   gain falls by 1/1.25. Fix: the ceiling is a PMOS (MPM) in series under the diode MPD, with its gate from a
   replica stack (MPC1, MPC2) at 1/8 of the current: it does not touch MCTL's source.
6. **MCTL's drain voltage differs from its replica's.** With MCTL's drain near 0.9 V and the replica diode in
   wur_bias at VREF (0.19 V), the note-1 effect would give MCTL 25 to 40% more than its replica at VCTRL =
   VREF, and f0 would move with it. Fix: the cascode MCC, biased from the stacked IOSC diode (MNIO1, MNIO2),
   holds MCTL's drain (CTLD) at 0.18 V at tt: at VCTRL = VREF, MPD carries 116.6 nA (floor 23.4 nA + MCTL
   93.2 nA against the replica's 93.75 nA).

7. **The ceiling read 2.6x, not 4x.** The replica sink MNCS at 1/4 of the IOSC diode's W/L (2u/2u) carried
   44 nA instead of 62.5 nA, and the control leg saturated at 2.56x its rest current. Fix: MNCS 2.7u/2u (3.2u
   gave 4.6x and f = 5 f0): 3.69x rest current and f = 3.95 f0 at tt with VCTRL = AVDD.

8. **The floor read 0.20, not 0.25.** MFL at 1/8 of the IOSC diode's W/L (1u/2u against 2 x 4u/2u) carried
   23.4 nA, not 31.25 nA (narrow width): f at VCTRL = 0 was 0.203 f0 at tt. Fix: W = 1.34u.

9. **First ring ran at 3 MHz on 2 uA.** Starving devices of 2u/0.5u (x4) shared their drain charge into the
   ring nodes (about 20 fF a node in effect), and the tap buffers (NAND 0.3u/1u, inverter 0.5u/0.13u) drew
   136 + 54 nA a tap in crowbar current on the slow ring edges. Fix: the control leg at 125 nA, starving PMOS
   at short L (6 x 1u/0.37u, 2.2 x the control diode), the NMOS-side bias leg at 62.5 nA with a 4x mirror,
   tap NAND inputs at 0.15u (PMOS L = 2u, NMOS L = 1u; the NAND's gate area was a large share of the node
   load) and tap inverters at 0.3u|0.15u/0.5u: f0 = 5.05 MHz on 1.42 uA at tt (1.68 uA with IOSC).

10. **Power-down current of the oscillator: 42 nA at fast_hot.** Causes, found by listing every device's
   current with EN low at fast_hot: always-off dummy NMOS (0.3u/0.13u, drain on a ring node held high)
   leaked 19 nA each; lv NMOS gates at 1.32 V leak about 5 nA/um2 into the channel at fast_hot (the
   local EN inverter drove 0.3u/0.5u pull-downs and the tap NANDs' 0.15u/2u inputs sit at a high ring node);
   stacks of off NMOS under a node held at AVDD (the ceiling replica under VCP, the NAND pull-downs of the two
   taps whose ring node is high) carry 2.8 to 3.1 nA each;
   the one ring stage whose input and output are both low leaks through its 6 x 1u/0.27u PMOS starving
   device (3.5 nA). Fixes: dummies with source and drain on the node (42 -> 33 nA), small gates on the
   power-down switches and a stacked pull-down in the EN inverter (-> 32 nA). Narrowing the ceiling replica's
   cascode and shortening the NAND inputs did not move the stacked leaks (2.8 and 3.1 nA), so those are set by
   the stacks' bottom devices. Not yet at the 15 nA aimed at for bias and oscillator together.

11. **Simulation time.** bias + oscillator + five buf_1 loads take 15 to 17 s of one core per microsecond of
   transient (about 1800 time points a microsecond at 5 MHz, about 140 PSP devices): a 20 us run takes
   5 to 5.7 minutes. Not fixed in this cut.

12. **Tap buffers and dummies cost simulation time (changed).** The five NAND-and-inverter tap buffers
   and the five dummy switches made 35 of the ring's 83 MOS instances and a third of its fast edges.
   Change: each tap is one NOR of its ring node and ENBI (the node inputs keep the NAND's 0.15u/2u
   PMOS and 0.15u/1u NMOS, so each node's load is unchanged; TAP is now the node's complement, low
   in power-down), and the dummies are gone: even nodes carry the PMOS power-down switch (0.15u/2u),
   odd ones the NMOS (0.15u/0.5u), a difference of a few tenths of a fF on a node of about 20 fF.
   Measured (whole receiver, tt, 30 us, PRESET still high): 5.089 MHz against 5.032 MHz at 25-30 us
   (+1.1%), 106 s of CPU against 223 s; pd at fast_hot 43.7 nA (was 53.7 nA). 68 MOS instances.
   Then the local EN inverter went (ENB is a port now; its stacked pull-down had been sized after
   one 0.15u/2u pull-down leaked 4.7 nA at fast_hot) and the five NOR headers became one shared
   PMOS (0.6u/0.5u, gate ENB; the taps rise one at a time): 61 MOS instances.

13. **The tap NORs still set the ring stretch's cost (changed).** Each NOR's output edge was fast
   and the five of them gave the solver most of its steps between the carrier chips (whole
   receiver 10). Change: the ring nodes are the taps; the NORs, their header and the two PMOS
   power-down switches went, and every node has an NMOS pull-down on ENB (0.15u/0.5u, as before),
   so all five nodes and every TAP are low in power-down and each stage's path to AVDD holds its
   off starving PMOS. The nodes now rise together at enable; the odd loop leaves that common mode
   by itself (the wake runs find the ring running at every corner). The node's load is the next
   stage's gates, 1 fF of stage-to-stage route, 4 fF of tap route and the stdcell's 2.3 fF, so f0
   fell to 4.32 MHz at tt; starving devices a sixth wider (MPS m = 7, MNS 2.35u): 5.37 MHz at tt
   (wake f100, signoff sim; 5.34 MHz with the 2-ns largest step of whole receiver 11).
   The IOSC, NO1 and NB pull-downs, the ceiling replica's pull-ups and footer went (no current
   flows in them with the bias off). 61 -> 39 MOS instances.

14. **PMOS control device, drain limiter, unit mirrors (design review R11).** The control leg is MCTL
   (PMOS 16u/1u, gate VCTRL, source AVDD) into the NMOS diode MNB (2 x 2.35u/0.5u) with the floor IOSC;
   MNB's line feeds the ring's MNS (one unit each) and, through MNP into MPD (the same device as MPS),
   the PMOS side. 39 -> 31 MOS instances. First try: mirrors of unequal W and L read far from their
   ratios (a 1u/6u floor copy of MPB's 2u/4u gave 0.37 instead of 0.17; 1u/0.5u NMOS mirrors read 76%
   high at 0.6 V more drain): f0 15.9 MHz at tt. Fix: the same W or the same device on both sides of
   each mirror. Block runs (VCTRL = VREF +- 1 mV, 24 us, 2-ns largest step): f0 4.83 / 3.62 / 6.68 MHz,
   gain 1.84 / 1.97 / 1.51 %/mV, floor 0.31 / 0.34 / 0.31 f0 (tt, slow_cold, fast_hot). With the final replica
   (wur_bias 5): f0 4.56 / 3.53 / 6.32 MHz (wake f100, signoff run), ring gain 1.90 / 2.06 / 1.48 %/mV
   (step bench, signoff sim), all schematic.
15. **A limiter in MCTL's source cost 26% of the gain; one in its drain coupled into PBIAS.** A PMOS
   limiter between AVDD and MCTL's source degenerated it (gain 1.32 %/mV at fast_hot where gm/I gave
   1.85; MCTL's own gds behind the limiter took the rest). In the drain (a cascode until it saturates)
   MCTL keeps its source on AVDD. A 10u/4u drain limiter's gate capacitance then coupled MCTL's drain
   into PBIAS, the beta multiplier's line, and amp_loop's listen phase rose to +147 deg at the crossing
   (PM read 320 deg). Fix: MLIM 2u/1u on PBIAS: listen PM 103 deg; ceiling 3.21 / 3.33 / 2.97 f0 (block
   runs), under the plan's 4 f0 at every corner.

## Detector, pad and amplifier (wur_det, spice/wur_rfpad.spice, wur_amp)

Schematic simulations in ngspice with the kit's models; corners as in the specification
(tt; slow_cold = ss, res_wcs, cap_wcs, 1.08 V, 0 C; fast_hot = ff, res_bcs, cap_bcs, 1.32 V, 85 C).

### 1. RF ESD of antenna diodes was lossy and no ESD path
- Seen: with dantenna and dpantenna (29 um x 1.2 um each) on RFIN, the node showed a 6.5 kOhm parallel
  loss at 868.3 MHz (tt), a node Q of about 4 against the coil's 15.
- Cause: the antenna-diode models carry rs = 2.2e5 Ohm um^2 / area, 6.3 kOhm at 35 um^2, in series
  with their 33 fF; the same resistance makes them useless as a discharge path.
- Fix: the kit's 2 kV HBM ESD diodes (diodevss_2kv to AVSS, diodevdd_2kv to AVDD; series R 6 to 8 Ohm)
  with the same capacitance: RFIN's parallel loss rose to 69.5 kOhm (the detector's bias resistors),
  pad capacitance 92 fF at tt (spice/wur_rfpad.spice).

### 2. Series pseudo-resistor latched the amplifier
- Seen: in listen mode VCTRL sat at 0 V with VX at 0.52 V (tt); open-loop gain read -62 dB.
- Cause: two PMOS back to back with gate, source and well on the middle node: in each direction one
  device is a diode and the other is off at Vgs = 0, passing only its off current (fA). The input
  pair's gate tunnelling current (10 pA for 20u x 2u) could not flow out of VX.
- Fix: an antiparallel pair (gate and well of each on the opposite terminal), exponential in both
  directions.

### 3. Input-pair gate leakage set the high-pass and offset VCTRL
- Seen: VCTRL rested 60 to 90 mV below VREF and the high-pass was 830 Hz (tt, 20u x 2u pair,
  C_fb 38 fF); the NMOS mirror output then left saturation.
- Cause: the thin-oxide PMOS leaks ~0.25 pA/um^2 of gate at |Vgs| ~0.4 V (tt), ~7x at fast_hot. The
  leakage flows through the pseudo-resistor: its drop offsets VCTRL and its small-signal conductance
  (I_leak / (n U_T)) sets the high-pass, f = I_leak / (2 pi n U_T C_fb).
- Fix: the + input VP is fed from VREF through a matched pseudo-resistor with C_in + C_fb to AVSS and
  a matched preset switch: the two drops cancel (VCTRL = VREF within 1 mV at tt) and so do the two
  switches' charges (preset release: -0.19 mV at tt). Pair reduced to 4u x 1.5u, C_fb raised to
  218 fF (one 12 x 12 um unit; C_in 20 units): high-pass 91 Hz at tt, 28 Hz at slow_cold.
- Open: 578 Hz at fast_hot (leakage ~7x). Needs a smaller pair, a larger C_fb or leakage
  compensation.

### 4. A plain NMOS mirror gave 28 to 35 dB of open-loop gain
- Seen: A0 = 27.9 dB at tt with an 8u/1u pair and a 4u/2u NMOS mirror; 43 dB with an NMOS cascode.
- Cause: the kit's NMOS (halo) has an Early voltage of only 1.5 to 3 V near Vds = 0.25 V at any L
  (4u/2u: 1.4 V; 2u/10u: 3.1 V), and the output rests at VCTRL = VREF, 0.15 to 0.45 V; with the NMOS
  side cascoded, the pair's own output resistance (V_A ~12 V at L 1.5u) was the limit.
- Fix: low-voltage NMOS cascode on both mirror sides (16u/1u, VCAS from a 1u/8u diode on a 250 nA
  branch) and PMOS cascodes on the pair's drains with their gates on AVSS: A0 = 51.0 dB at tt,
  53.2 dB at slow_cold; closed-loop gain 18.8 (25.5 dB) at tt.
- Open: at fast_hot the temporary VREF is 0.154 V; VCTRL rests there and the NMOS cascode has no
  headroom: A0 = 25.6 dB. With a 0.33 V VREF (a longer replica) A0 is 42.9 dB. The amplifier wants
  VREF of at least ~0.33 V at every corner and at most ~0.45 V at slow_cold (tail headroom): a
  choice of the oscillator's replica device, to be agreed.

### 5. The listen-mode operating point was not unique in ngspice
- Seen: cold corners landed in a latched state (VCTRL 0.5 mV); at tt the loop crossing moved between
  0.39 and 10 MHz depending on the state found.
- Cause: VX and VP are held by fA to pA, below ngspice's current tolerance (1 pA); gmin stepping fails.
- Fix (benches/amp_loop.py): preset mode runs first and the listen operating point is searched from
  it (.nodeset of every node), as on the chip; 1 TOhm from VX to the feedback side and from VP to VREF
  defines the point at cold corners (1 pS against ~60 pS of pseudo-resistor at tt).

### 6. Power-down current of 380 nA at fast_hot
- Seen: pad + wur_det + wur_amp drew 380 nA from AVDD with EN low (fast_hot).
- Cause: the detector followers (8u/0.5u, low threshold) leak ~180 nA each at Vgs = 0; NMOS in the
  local inverters at L = 0.5u leak 5.6 nA each (halo: L = 0.13u leaks 0.5 nA, less than longer L).
- Fix: a PMOS drain header (2u/0.5u) on the followers, opened by EN; static NMOS at L = 0.13u, static
  PMOS at L = 0.5u: 4.5 nA at fast_hot, 0.17 nA at tt.
- Second failure from this fix: behind the header the follower drains rode on the RF; the -50 dBm
  step fell from 1.56 to 1.23 mV (tt) and the match detuned (RFIN 28.2 -> 25.4 mV pp). Fix: a 490 fF
  cap_cmim (CD) from the drains to AVSS; step back to 1.53 mV.

### 7. Detector noise over the chip budget (partly fixed, open)
- Seen: .noise at VDET (tt, coil + pad + wur_det, RF off, 1 kHz to 50 kHz): 23.3 uV rms against 15 uV
  for the whole chain; 300 nV/rtHz at 1 kHz, 70 nV/rtHz floor.
- Cause (ngspice's per-device totals): flicker of the sink mirrors' diodes (2u x 2u, copied 4x into
  the sinks), then the followers' flicker (8u x 0.5u), the sinks, then R1/R2.
- Fix: mirrors at 4u x 4u (diode) and 4 x 4u x 4u (sinks): 20.1 uV. Followers at 16u x 1u gave
  17.8 uV but detuned the match and cut the gate swing (6.8 -> ~4.6 V/V at 227 nH), a net loss, so
  they stay 8u x 0.5u.
- Also seen: the 1:4 sinks ran 40% high (1.4 uA, DIBL between the diode's Vds ~0.3 V and the
  sinks' 0.6 to 0.9 V); the longer mirrors reduce it.

### 8. Amplifier noise is over the chip budget (open)
- Seen: .noise of wur_amp in listen mode (tt, 1 kHz to 50 kHz): 0.70 mV rms at VCTRL, 37 uV rms
  referred to VDET, against 15 uV for the whole chain.
- Cause: flicker noise of the small input pair (4u x 1.5u, kept small for gate leakage) and of the
  NMOS mirror (550 nV/rtHz at 1 kHz), and a white floor of ~100 nV/rtHz because the weak-inversion
  NMOS mirror has more gm than the moderately inverted pair.
- Fix (to do): more tail current (budget allows ~6 uA), a lower-gm mirror, and larger input devices,
  which needs the gate-leakage problem (3) solved first.

### 9. CPU time of the RF transient
- Seen: 40 us of carrier through coil + pad + wur_det (tt, gear, reltol 1e-4, max step 76.8 ps =
  T/15) took 609 s of CPU on one thread, about 1.2 ms a step for 520 000 steps.
- Consequence: the whole-receiver rx bench (<= 15 min) cannot afford this front end at T/15 on top of
  the oscillator and logic; a coarser step (T/10) or the model for the carrier-on stretch is needed.

### 10. The control level starved the OTA (design review R11, R12, R20): PMOS control, NMOS-input current-mirror OTA
- Seen: with the NMOS control device, VCTRL rested at VREF = 0.109 V at fast_hot and the OTA's NMOS
  cascode had no headroom: A0 14.7 dB, closed-loop gain 4.1, rx shift 4.7% (design review R11).
- Fix (architecture change, design review R11): the oscillator's control device is a PMOS (MCTL,
  16u/1u, weak inversion) and VREF is its diode replica from AVDD (MREP in wur_bias), so VCTRL rests at
  AVDD - Vsg: 0.72 V at slow_cold, 0.91 V at tt, 1.08 V at fast_hot (amp_loop operating points). A
  carrier now raises the frequency (the logic takes the sign from the preamble). The OTA is the
  specified current-mirror OTA (R12) with an NMOS pair at that common mode: MN1/MN2 16u/1u into PMOS
  diodes MP1/MP2 (32u/2u, W/L 16 so their Vsg of ~0.3 V leaves the pair 0.2 V at fast_hot), mirrored
  1:1 to the output, the output's NMOS mirror cascoded by two devices with their gates on VREF (no bias
  branch). Tail 4 x 8u/2u on the beta multiplier's NMOS line (NBIAS, a new port).
- First try: an uncascoded output gave A0 37.9 / 36.9 / 30.6 dB (tt, slow_cold, fast_hot) and
  closed-loop gain 23.9 / 23.7 / 21.9 dB; with 8u/4u loads (Vsg 0.445 V at 2.7 uA) the pair sat at
  Vds 0.03 to 0.05 V at fast_hot (block runs).
- Result (amp_loop, signoff sim, schematic, on the cells before notes 13 and 14 and with the 0.1-TOhm
  aid of note 12; the final figures, schematic and extracted, are in README): A0 49.2 / 51.0 / 43.8 dB; closed-loop gain 25.4 / 25.5 /
  24.9 dB (18.6x, 18.8x, 17.6x); PM 103.3 / 107.4 / 103.2 deg; high-pass 7.3 / 6.3 / 80.8 Hz; low-pass
  0.92 / 0.68 / 1.1 MHz. A0 at fast_hot stays 1.2 dB under the plan's 45 dB (pending budget-amp-gain).
- No follower or level shift (R20): the ring's gain is MCTL's own gm.

### 11. Pseudo-resistors and switches leaked past 100 Hz at fast_hot (design review R14)
- Seen: 775 Hz high-pass at fast_hot with 0.15u/4u pseudo-resistors with their wells on their own
  nodes and 0.6u/0.13u PMOS switches; 312 Hz with wells on AVDD, 200 Hz with L = 12u (block runs of
  amp_loop). The input pair's size did not matter (8u/0.5u and 16u/1u gave the same).
- Cause: the PMOS pseudo-resistor's own subthreshold conduction at fast_hot and the off switch's
  leakage, not the gate leakage of the pair.
- Fix: pseudo-resistors 0.15u/12u with wells on AVDD (0.24 V of reverse body bias at fast_hot), preset
  switches 0.3u/0.5u with wells on AVDD: 68 Hz at fast_hot (block run), 80.8 Hz in amp_loop.
- The half-size dummies went: with PMOS switches their channels (gate low) leaked picoamperes into
  VX and VP; the + side's matched switch cancels the charge as before.

### 12. The listen point latched at slow_cold with a 1-TOhm aid
- Seen: amp_loop's listen point at slow_cold had VCTRL at AVDD, VX 0.53 V, VP 0.90 V; the AC figures
  were those of a latched amplifier.
- Cause: at slow_cold the pseudo-resistors carry far below 1 pA at zero bias; the inputs' leakage
  (about 0.2 pA: VP 18 mV under VREF with a 0.1 TOhm aid) moved VX and VP by 0.2 V through the 1 TOhm
  aid, where the solver found a second state.
- Fix: the aid is 0.1 TOhm in wake's DC runs (and was in amp_loop until drawn amplifier 5 replaced it
  there by inductors): the points sit within 20 mV of the preset
  point; the aid puts a floor of about 7 Hz under the high-pass at tt and slow_cold (measured 7.3 and
  6.3 Hz there). On the chip the 0.2 pA moves VX by 0.04 mV in a millisecond (4.5 pF).

### 13. Power-down current of 1.2 uA at fast_hot after the change to an NMOS tail
- Seen: pd at fast_hot read 1219 nA (signoff run of the first PMOS-control cut, schematic).
- Cause (device currents at the end of the pd run): the NMOS tail (4 x 8u/2u, Vgs = 0) leaks 0.4 uA
  at fast_hot, and the current mirrors copy it into the output branch, fed by VCTRL's pull-up
  (1.2 uA in all); with a PMOS header alone, the pull-up fed the OTA backwards through MP4. Next:
  the VREF replica (MREP from AVDD into MR) 53 nA, the + input's NMOS gate at 1.1 V over a grounded
  channel about 15 nA, and MNP (W/L 4.7, Vgs = 0) under MPBU's pull-up 34 nA.
- Fix: a PMOS header MPHO (ENB) on the OTA's PMOS side; MOFFO pulls VCTRL to AVSS (the oscillator's
  control leg is cut by its limiter, off with PBIAS); a header MPHR on the replica and a pull-down
  MNVR on VREF (ENB); MR at W/L 0.5 (2u/4u); a footer MNPF under MNP (EN). A pd run with these
  changes (at 95 us, VREF still falling) read 51 nA at fast_hot.

### 14. The output mirror's cascodes on VREF gave the OTA 9 mV of offset; the listen point then moved
- Seen: in preset (unity feedback) VCTRL sat 9 mV under VREF at tt, 33 mV at fast_hot; wake's settled
  listening point sat 15 mV under the point left by the preset at tt (osc_error 21% in that run).
- Cause: with the cascode gates on VREF (0.9 V) the diode side's cascode MN3C ran in triode (its drain
  is the mirror's gate, 0.24 V), so MN4 saw 0.36 V more drain than MN3; this kit's NMOS draws 25 to 40%
  more current there. The OTA's input offset then makes the two input gates' tunnelling currents
  differ (0.44 and 0.57 pA at tt), and the pseudo-resistors turn the difference into a VCTRL shift.
- Fix: a self-biased cascode (MN3C's gate on its own drain N3, MN4C's gate on N3; MN3, MN4 on S3):
  offset 1.1 / 0.3 / 2.4 mV at tt / slow_cold / fast_hot (amp_loop preset points, block runs).
- Open: the listen point still moves: VCTRL 6.0 / 4.1 / 1.3 mV under its preset value with the 0.1-TOhm
  aid (amp_loop listen points, block runs): the gate currents still differ by 16% because MP3 (drain
  at N3, about 0.5 V) and MP4 (drain at VCTRL, about 0.9 V) see different Vds.
- Tried: a 4x smaller pair (8u/0.5u): the listen point at tt then had no DC solution (gmin and source
  stepping failed at a 0.1-TOhm aid, found at 30 GOhm); the pseudo-transient fallback had left VX
  moving at 3 V/ms with VCTRL at AVDD. amp_loop and wake's DC runs now fail where ngspice falls back
  to that pseudo-transient (wur.netlist.op_fell_back).

### 15. What the next osc_settle attempt must meet (design review R22; analysis, nothing run)
The row stays pending with its three attempts (signoff/pending) until the specification's other parts
are built. The analysis for the attempt that follows:
- The pseudo-resistors (MPR1 to MPR4) carry only the input gates' tunnelling current I, and sit in
  their exponential region, so the drop across each is about n U_T ln(I / I0). The two sides differ
  by (dI / I) n U_T whatever the leakage's size: with dI / I = 16% (MP3 and MP4 at unequal Vds), n
  about 1.3, U_T = 25.9 mV, that is 5.4 mV at VCTRL at tt, against the 6.1 mV measured (wake, CI run
  of a6dfcf9). Making the leakage smaller or larger changes nothing.
- The bound is set by the high-pass instead. A pseudo-resistor conductance g leaves an offset dI / g,
  and g may rise to 2 pi f_HP C_fb before the high-pass passes 100 Hz: with today's C_fb (218 fF)
  g <= 0.137 nS (7.3 GOhm). The offset is then dI / (2 pi f_HP C_fb) at best: 0.58 mV for today's
  0.08 pA of imbalance at f_HP = 100 Hz, 1.9 mV at 30 Hz; under 1 mV needs dI <= 0.14 pA at 100 Hz.
  Today's high-pass is 0.29 Hz at tt just after PRESET (amp_loop, extracted core), 345 times under
  that bound, which is why the offset follows the exponential law above. After about a second of
  listening the gate current itself biases the pseudo-resistors and the high-pass passes 100 Hz.
- So the attempt needs both: dI small (MP3 and MP4 at equal Vds, so that the pair's gates leak
  alike, e.g. a replica of VCTRL's level on MP3's drain) and g large within the high-pass at every
  corner (pseudo-resistors whose conductance a bias sets, near 2 pi x 30 to 100 Hz x C_fb, rather
  than the leakage they carry; or a larger C_fb with C_in at the same ratio, at the cost of area and
  the detector's load). With g fixed by a bias, the high-pass must still hold <= 100 Hz at fast_hot.
  Wake's DC aid (0.1 TOhm, 10 pS, from VX to VCTRL and from VP to VREF, benches/wake.py) pulls the
  settled reference about a seventh of the way back (design review R22): the aid must stay far under
  the circuit's own g at its listening point, or go.

## The chain's noise against the -60 dBm step (noise bench; design review R25, R26)

The noise bench (benches/noise.py, a command bench of signoff/wur.toml with no row) gives sigma, the
chain's noise at VDET per chip as a Manchester bit sees it (the difference of two adjacent 10-us chip
windows over the square root of 2), each part's share, D (the VDET step at -60 dBm from a 4-us carrier
run of coil, pad, bias and detector) and D / sigma, against the target 6.5 at every corner. Figures
below are `signoff sim` runs on the extracted detector and amplifier with the schematic bias and
oscillator.

1. **The bias core led the chain's noise.** Seen (noise bench on the cells of commit 9559ddb, tt):
   36.8 uV per chip (pair), of it the bias 28.0 uV: wur_bias's MPB 21.3 uV (white 16.0, flicker 11.0),
   RB 10.9, MD2 8.3, MD1 7.2. Cause: every copy carries the core's relative noise; MPB's reaches the
   copies about 1.5 times (the loop's 1 + n U_T / V_R), and both detector copies take it in step, so
   it adds coherently at VDET. Fix: the beta multiplier's core at 1 uA (four units of MPB and MPA, M1
   and M2 four times, RB a quarter) with PBIAS and NBIAS unchanged, and the detector's current sources
   MD1, MD2 in wur_bias at four times their area: bias share 16.3 uV, sigma 29.0 uV at tt, for
   +1.54 uW at tt (wake: 12.84 uW). The bias now draws about 2 uA with its copies, over the plan's
   1 uA for the bias block (pending: budget-block-currents).
2. **ngspice's per-device noise with the kit's OSDI models.** Seen: in the noise1 plot the
   per-device vector holds another device's figure. Fix: the bench sums each device's noise sources
   (they add up to onoise_spectrum, checked within 2% in every run) and reads the raw file with its
   own reader (source names hold spaces and repeat: two "flicker" vectors a MOS). KLU is the default
   solver and breaks .noise: the bench runs with `.options sparse` and fails if the log shows another.
   The kit's rppd does make thermal noise: 40.0 nV/rtHz for the 190-um resistor at tt, 4kTR of
   96.6 kOhm.
3. **D depends on the step control.** Seen: at -60 dBm, rx's step control (trapezoidal, reltol 1e-3,
   trtol 1) reads D 12.6% low at tt and 8.3% low at fast_hot against reltol 1e-4 (81 to 83 CPU-s a
   run). The bench keeps rx's control, so D / sigma as printed is on the low side.
4. **High-value filters on thin-oxide gates fail from gate leakage** (design-aid copies, not kept).
   10 GOhm on the bias's MD1 and MD2 gates left their line 72 mV off (about 7 pA of gate current);
   about 10 GOhm on the detector sinks' gates (one PMOS 0.15u/12u and a 36 x 36 um cap_cmim a stage)
   gave sigma 22.1 / 22.4 / 24.2 uV but offsets of 0.6 and 2.9 mV at tt, and VDET at equilibrium
   moved +2.5 mV (tt), +6.9 mV (slow_cold) and -2.9 mV (fast_hot). A bypass switch (NMOS 0.15u/0.13u)
   opened at 32 us put a 102-uV step on VDET and 36 uV of drift between 42 and 102 us. To work it needs
   thick-oxide sinks and diodes, a bypass released about 10 us before PRESET (a logic output) and a
   dummy switch: not designed.
5. **More amplifier current cost its gain (attempts, not kept).** Doubling the tail through NBIAS
   (M1 m = 4, M2 m = 32, MR 1.2u/4u): sigma 27.6 uV at tt, amplifier share 14.6 uV, but the closed-loop
   gain fell to 16.6x (24.41 dB, A0 40.5 dB) at fast_hot, under the 17x floor, and at slow_cold the
   listen-mode loop gain could not be measured (|T| <= 1 at the lowest frequency). A tail at 1.33x:
   2% less noise for about 0.8 uW and 2% of gain margin. The amplifier's 17.3 uV comes from eight
   devices at 0.5 uA each in weak inversion (loads about 6.2 uV each, pair 5.7, MN3 and MN4 6.1;
   flicker about 10.8 of it, white 13.4): in an edited-netlist copy with every signal device at four
   times the area, the share fell to 14.7 uV (sigma -5%), which needs the amplifier redrawn.
6. **MPB and MPA as 4u/8u units (attempt, not kept).** sigma 28.7 / 29.2 / 28.9 uV and amp_loop
   passed, but wake at tt found no listening DC point (gmin and source stepping failed, then
   "timestep too small"): reverted.

7. **Degenerated bias copies of PBIAS.** Seen (noise bench, tt, after the rhigh gate resistors):
   sigma 29.0 uV, D / sigma 7.61 / 9.38 / 4.70 at tt / slow_cold / fast_hot; wur_bias's MPB and the
   IDET copies still led (bias share 16.3 uV at tt). Fix: IDET1 and IDET2 from PMOS copies of PBIAS
   over rhigh source degeneration, bulk on source, widened to keep their current: now four 8u/4u
   units over 60 um of rhigh each, 485 / 336 / 840 nA at tt / slow_cold / fast_hot. The bias share
   fell to 10.5, 8.3, then 7.0 uV at tt (attempts 1, 3, 6 of that round). Cost: the copy no longer
   tracks the reference exactly (a plain copy gives about 378 and 668 nA at slow_cold and fast_hot).
8. **The detector's mirrors: degenerated and 1:1.** Seen: the 1:4 mirror multiplied its diode's and
   the reference's noise by 4, and the detector's diodes led its own noise. Fix: two 4u/4u sink units
   and two diode units a stage (row S D D S), each over 70 um of rhigh source degeneration (RS1, RS2,
   RD1, RD2), drawn (layout/core.tcl; DRC, LVS, extraction pass; wiring 164.8 fF). The sinks' share
   fell from 10.5 to about 5 uV at tt, their resistors' thermal noise counted (the bench groups a
   resistor chain with no end on an RF gate with the sinks). The reduction merges each degeneration
   chain into one resistor (only chains at the carrier keep three sections), so rx simulates 10 of
   the detector's 34 resistor segments.
9. **Followers at 2 uA (attempt, not kept).** D fell 15% at tt and 22% at fast_hot while the followers'
   share barely moved (8.30 to 7.93 uV): their noise is flicker (8u/0.5u), which their current does
   not cut, and their step shrinks as they leave weak inversion. The opposite paid: the detector at
   0.5 uA a stage raised D by 10% at fast_hot (D / sigma 6.05 to 6.54); 0.36 uA gained nothing.
   Figures of the kept design (noise bench, signoff sim, extracted core): README, "Results".
10. **Costs of the quieter detector (open).** (a) The amplifier's phase margin in preset mode fell
   from about 109 to 79 deg at tt (87 at fast_hot; amp_loop): VDET's source impedance doubled with
   the current, C_in is less grounded at MHz, and the unity-gain frequency rose from 2.2 to 4.5 MHz;
   the row (>= 55 deg) holds. (b) Power-down current 39.4 to 42.6 nA at fast_hot from the larger off
   copies. (c) Recovery from a strong carrier (design review R6, R30; not run): VDET falls after a
   strong chip only as fast as its sink drains its capacitance; with the review's figures (about
   0.4 V above rest after a -20 dBm chip, about 489 fF) the sink's 0.5 uA needs about 390 us at tt
   and its 336 nA about 580 us at slow_cold, against the plan's 500-us recovery budget (twice as fast
   at 1 uA). The rx_strong run that judges it is not built (pending); a discharge path for large
   steps, or the sink's current raised only while VDET sits far above its rest, is the lever.

## Detection logic (rtl/wur_logic.sv)


1. **Tap counters stayed X in simulation, the logic deaf with defined outputs.** Cause: the tap
   counters were reset by an edge of PD; a bench whose PD is 1 from time zero (an initialised
   variable, no edge) and whose taps are low never reset them, so every count was X, each
   departure test was X and fell to the `else` branch, and no packet was ever found while
   PRESET, READY and CHIP stayed defined. Found by a noise run of 20 packets that returned no
   strobe at all. Fix: the tap counters are cleared by the synchronised reset, which also asserts
   on the first reference edge while PD is high; the reset test gained a second instance with PD
   high from time zero and requires both instances to decode a packet (`reset_decode_errors`).
2. **Four preamble strobes on consecutive cycles read as one.** Cause: CHIP_STB stayed high for
   four cycles, one pulse to any reader that counts rising edges (the ngspice smoke test counts
   crossings). Fix: the preamble strobes come on every other cycle and data chips are decided 9
   cycles (was 5) after their window ends, so every strobe is a separate one-cycle pulse.
3. **Every reset-test sample flagged unknown.** Cause: Icarus 13 returns 1 from `$isunknown` on a
   concatenation that contains a net, whatever its value. Fix: the outputs are copied into a
   variable and tested with `(^v) === 1'bx`.
4. **PD-abort stream: second packet decoded wrong.** Cause: the stream's first packet kept sending
   all its chips after PD fell again, so its carrier overlapped the second packet; the bench also
   gave strobes to the first window that contained them. Fix: the aborted packet has 10 chips, and
   a strobe belongs to the latest packet that has begun.
5. **Bench packet table overflowed silently past 16 packets.** Fix: tables of 32, and a stream that
   overflows any table is a failure.
6. **One unknown in the reset test from a race.** Cause: a sample in the same time step as PD
   rising. Fix: sampling starts 1 ns after PD rises (in the synchronised-reset path it starts after
   the first reference edge).
7. **Icarus warned about constant selects in an `always_comb` process** (the Gray-to-binary loop
   assigned single bits). Fix: binary = XOR of the Gray word shifted by 0 .. 6.

8. **The planted fault was not counted as caught.** The logic's fault (the address on a sliding
   chip window) made the bench print failures = 4, but tests/rtl/run.sh exited 1, which signoff
   reads as a bench that gave no figure, not as a caught fault. Fix: run.sh exits non-zero only
   when it cannot run or a figure is missing; `make rtl_test` passes `--strict` and fails on any
   failure. signoff's faults check then passed (1 of 1).
9. **Stream names cut off in FAIL lines.** The bench's name field held 64 characters, so in
   signoff's copy of the project the FAIL lines named a truncated path. Fix: 256 characters.
10. **An early erasure lost the next packet.** Cause: after an erasure at bit 2, 4 or 8, the rest
   of the erased packet holds 1010 wherever its bits read 11 or 000; the logic locked on it,
   decoded into the silence after it and lost or mistimed the next packet sent 27 us after the
   first (the bit-8 trial never woke; temporary streams). Fix: state TAIL lets the erased packet's
   remaining chip slots pass unread, then relearns as after a whole packet, but only after a
   preamble with D(p) >= TAIL_MIN = 24 counts, so that a false start from noise costs no tail: in
   a 20-ms noise-only stream (white noise, 2.4 counts rms a chip count, seed 11, a copy of the RTL)
   a tail after every erasure kept the logic out of idle 27% of the time, against 18% with the
   bound (68 departures, 11 false preambles, all erased, no tail run). Stream early_erasure.
11. **Icarus 13 warned "sorry: constant selects in always_* processes"** on bit selects inside the
   bit and address logic's always_comb. Fix: continuous assignments.

The generic gate netlist from `yosys synth` (simulated with Yosys' simcells.v) passed the reset
test (no unknown, both instances decode) and six of the streams (reset_timing, fall_tt, rise_tt,
strong_fall_phases, frac_fall, pd_abort: 778 checks, no failure), in one run outside the make
targets.

The first-chip rule compares the first chip with its own alignment's threshold, T(p)/4. A
preamble whose first chip carries less than a third of the third chip's shift therefore fails it
at the true alignment and is lost; the front end's high-pass makes that unlikely.

Speed: an automatic function call in the tap-domain flops cost 9 us of Icarus time per tap edge;
inlined, 4.6 us. The stream bench (about 41 ms of simulated time, 2 million edges) runs in about
30 s of CPU.

### What the bench catches (changed copies of the design, run on the whole stream list)

| change | failures | streams that fail |
|---|---|---|
| "on" always taken as fewer edges | 245 | every stream whose carrier raises the count |
| "on" always taken as more edges | 528 | every falling stream, including the strong shift at all ten phases (the alignment one chip early, off, on, off, on, wins) |
| PRESET released on edge 39 | 18 | every stream |
| idle mean frozen after READY | 36 | fast_drift (0.1 count a cycle) |
| unsigned on-off difference | 0 | none |
| first-chip-on rule removed | 0 | none |
| tap counters reset by PD edges (failure 1) | reset test: 1 decode error | |

The last two rules are kept as the plan states them, but no directed stream isolates them: with the
difference signed by the departure's direction, the alignment one chip early has a negative
difference and loses anyway. A stream that needs the first-chip rule is still to be found.

### Estimates from runs not kept as tests

White frequency noise of 1.14% rms a reference cycle (about 1.8 counts rms on a 500-count chip,
the noise that the budget allows at -60 dBm) with a 12-count shift, fixed seed, one run each: 20 of
20 preambles found with the count falling on carrier chips and 20 of 20 with it rising; 2 chip
errors in 720 chips (threshold decisions; the bit decision by chip pairs is still to come); 10 ms
of idle at that noise gave 2 false departures, both rejected by the search, and no strobe. The
noise is white from cycle to cycle, not the front end's spectrum: an estimate only.

### Open problems

- The idle departure margin (MARGIN = 6 counts) is the plan's half of a 12-count -60 dBm shift. The
  front end now shifts a chip by about 25 (fast_hot) to 42 (tt) counts at -60 dBm and its noise per
  chip is about 4 counts at tt (doc/logic.md, "Erasure"); in the 20-ms noise-only stream above the
  idle departed about 3.4 times a ms and the logic was out of idle about 18% of the time, and a
  packet arriving during a search on noise may be lost. MARGIN, PRE_MIN and TAIL_MIN are to be set
  against the model's noise record by per (signoff/pending: logic-noise-starts).
- The idle mean follows a drift of up to 0.19 counts a cycle (MARGIN / 32). The oscillator still
  settling after READY faster than that would start a false search of about 41 cycles, and a
  packet arriving during it is lost. Its drift rate between 100 and 125 us has to be read from the
  wake bench once the oscillator exists.
- CHIP, decided against the preamble's threshold, goes wrong once the baseline drifts by half the
  on-off shift within a packet; the bits, decided by chip pairs, do not (stream drift_pair).
- The logic's DVDD power: section "Logic flow" below.

## Logic flow (flow/)

The detection logic through the kit's stock OpenROAD flow (flow/run.sh, flow/config.mk,
flow/wur_logic.sdc): on the finished RTL, `signoff sim signoff/wur.toml flow` (commit 6fcd017):
0 violations, setup slack 9.575 / 9.830 ns and hold slack 0.169 / 0.043 ns at the slow / fast
corner with a 5% derate, 5,732 cells (no fill) on a 480-um square die, 726 s of CPU and 411 s of
wall on two threads; the CI run of 26ec803 gave the same figures in 745 s of CPU. Failures met on the way, all in flow runs of the RTL before its bits and
address (same settings otherwise):

1. **The tap clock trees had no parasitics in the final timing.** The final SPEF, read back, gave
   157 STA-1650 and 50 STA-1648 warnings, all on `clkbuf_*_tap[i]` nets. Cause: the tree builder
   names its buffers and nets after the port `tap[i]` with bare brackets; the SPEF escapes them and
   OpenSTA no longer matches them. Fix: flow/cts_names.tcl (POST_CTS_TCL) renames them;
   flow/corners.tcl counts loaded drivers left without parasitics, and wur.flow fails on any. After
   the fix no warning; the drivers without parasitics have no load (unused addr ports, the tree's
   dummy loads).
2. **A pin beside the power ring held detailed routing for 15 more iterations.** One Metal3 spacing
   violation between tap[4] and a VDD via stack at the west edge lasted from iteration 4 to 18.
   Cause: the ring's Metal1-to-TopMetal1 via stacks sit at the west and east edges beside the
   Metal3 pins. Fix: pins on the north and south edges only (PLACE_PINS_ARGS); 0 violations by
   iteration 4 in the next run.
3. **Clock trees of sg13g2_buf_16 spent half the estimated power.** 228 buf_16 in the trees: 71.6
   of 182 uW. Cause: the tree builder's own buffer pick. Fix: CTS_BUF_LIST = sg13g2_buf_2
   sg13g2_buf_4: 29.4 of 140 uW.
4. **CPU over the plan's 10 minutes.** 722 s in the first run. Causes: detailed routing starts with
   about 1,300 Metal2 spacing and short violations at 40% or 50% utilisation (its first three
   iterations about 110 s of CPU each); a 0.1-ns hold margin added 548 hold buffers to the clk_ref
   shift registers; the timing repair after global routing found nothing and cost about 95 s.
   Fix: HOLD_SLACK_MARGIN = 0.05 (30 hold buffers, 9% less cell area) and
   SKIP_INCREMENTAL_REPAIR = 1: 575 to 590 s. Open: the finished RTL (5,732 cells against 4,821)
   takes 726 s (signoff/pending: budget-flow-cpu); the first iterations' Metal2 violations were not
   traced.
5. **The logic's DVDD power is six to twelve times the analog front end's** (open). flow/power.tcl
   on the finished RTL's final design, listening at rest at tt (the taps at 5.011 MHz, clk_ref at
   1 MHz, activity from a zero-delay gate-level run of 40 us, flow/activity_tb.v): 144 uW, of it
   sequential 105, clock 30.4, combinational 8.3, leakage 1.2 uW, against 11.53 uW of analog
   power (wake, tt). In the RTL before its bits and address (140 uW) the ten tap counters took 44.7
   uW, the clock trees 25.3, the 30-deep chip-count delay line `sh` 22.6, the sub-window line `cw`
   6.3 and the synchronisers with the last counts 16.4 uW. Not fixed: the search reads the delay line only from about
   the departure on, so most of it could stand still while idle (not tried); the tap counters and
   their trees are the price of ten counts a ring period (design review R2). signoff/pending:
   logic-power.

Synthesis merges the top bit of each binary and Gray counter pair, so the tap domains hold 130
flops, not 140. ABC_CLOCK_PERIOD_IN_PS is set to the taps' 40 ns because ORFS's guess cannot read
a period given by a Tcl variable; no run without it was made.

## Drawn detector (layout/core.tcl, wur_det)

The detector is drawn with the kit's Magic device generators and checked by `make drc lvs pex`
(signoff/core.toml). The five MIM caps lie in one row over the devices; the cell is 82.4 x 21.1 um
(1738 um^2) against 1582 um^2 of cap row alone.

1. **The generator's bent rppd does not extract.** Seen: Magic extracted the kit generator's snake
   rppd (10 segments of 19 um) as one resistor with both terminals on one node and w = -3.9; two
   segments gave l = 78.8 um, w = 0.37 um. No LVS can match that. Fix: each 190-um gate resistor is
   drawn as 19 straight rppd of 10 um (the generator's array) joined at alternate ends on Metal1;
   LVS merges the series into l = 190 um, so the schematic keeps b = 0. Cost: the 18 extra contact
   heads make 99.1 kOhm against 96.6 kOhm for one straight 190-um rppd (tt, ngspice), 2.6% more; the
   extracted netlist carries the drawn value.
2. **Via4 under the MIM's bottom plate.** Seen: Magic's MIM.i (Via4 at least 0.81 um from a MIM) on
   the first cut's Via4 to the plates' 0.6-um Metal5 margin. Fix: the bottom plates are reached
   through Metal5 tabs beyond the plates, Via4 0.85 to 0.95 um from the MIM; the caps moved 0.6 um
   up for the AVSS tabs.
3. **Metal2 under minimum area on the resistor heads.** Seen: the generator's Via1 on each rppd head
   leaves a 0.133-um^2 Metal2 pad (M2.d, 0.144 um^2). Fix: heads without vias (`vias 0`); the two
   ends that need Metal2 get vias with 0.4-um pads.
4. **No EXTBlock on the resistors.** The kit's Magic rules write rppd without EXTBlock (Rppd.d).
   Fix: layout/extblock.py adds it, 0.18 um around the resistor's poly, merged over the segments.

Wiring capacitance (signoff pex, C only), against the schematic's former wire-load estimates:
G1, G2 5.4 fF each (2 fF; 1.0 fF of it to RFIN, in parallel with CC1/CC2), RFIN 16.7 fF (10 fF;
mostly the coupling caps' own bottom plates), IDET1/IDET2 18 fF (10 fF), VS1 24 fF (3 fF), VDET
17 fF (5 fF), NDD 15 fF (3 fF); 162 fF in all. 67 fF of that sits on the resistors' inner joints:
Magic lumps each rppd body's capacitance to the substrate on one end, and the kit's rppd model
holds its own (ca, cp: about 20 fF a resistor), so the extracted gate networks count the bodies
twice (open; answered in 7 below: they do not).

Since then (design review R21) the gate resistors are rhigh, each 3 straight 10-um segments joined on
Metal1 (the generator's rhigh has rppd's footprint for the same w, l and nx, so only the resistors and
their joins changed); entries 5 to 8. Wiring of the present cell: 119.5 fF (signoff pex).

5. **The gate resistors loaded RFIN as RC lines (design review R21).** Seen (rfin bench, tt, coil
   227 nH, the rppd cell): RFIN 53.5 fF and 40.7 uS on Magic's full extraction against 42.1 fF and
   16.0 uS on the schematic; the gates got 5.30 V/V of source, 3.35 mV at -60 dBm against the 3.7 mV
   budget. Cause: each 190-um rppd (99 kOhm) is a distributed RC line at 868 MHz (omega R C about 20);
   seen through the 150-fF coupling cap, its capacitance is a loss at RFIN. Fix: rhigh, 5.2 times
   rppd's sheet, at the same R (98.1 kOhm at tt): about a fifth of the body, omega R C about 4. The
   full extraction then reads 47.9 fF and 18.2 uS, the gates 6.86 V/V and 4.34 mV at -60 dBm at tt
   (rfin bench, signoff sim). rhigh spreads more than rppd: 130 kOhm at slow_cold and 64.5 kOhm at
   fast_hot (rppd 105.8 and 87.9 kOhm), so its thermal noise at slow_cold is about 11% higher and its
   loss at fast_hot larger (RFIN 25.2 uS); it carries no DC current, so its flicker noise is idle.
6. **The reduced netlist hid the line's loss (design review R21).** Seen: wur/reduce.py merged each
   19-segment resistor and lumped its joints' capacitance at the ends: RFIN 63.3 fF and 15.4 uS
   against 53.5 fF and 40.7 uS on the full extraction (+18% in C, -62% in G), and the benches' gates
   4.95 V/V against 5.30. Fix: a long series chain becomes three sections, and a chain of three
   segments or fewer stays as drawn, so the rhigh resistors are not merged at all: the reduced
   netlist is within 0.1% in C and 0.6% in G of the full extraction at every corner (rfin bench).
   Cost: six r3_cmc resistors in the detector instead of two (and 36 wiring capacitors instead of 64).
7. **The resistor bodies are not counted twice.** Seen in the rppd and rhigh extractions: Magic
   writes each resistor body as a floating net of its own (tied to ground by 1e15 Ohm); its
   capacitance to the substrate and its couplings land on that net, not on the resistor's terminals,
   while the kit's model carries the body's capacitance at its heads. So the gate networks count the
   body once, and what is lost is the bodies' coupling to other nets: about 0.6 fF for the six rhigh
   bodies (0.23 fF to VS1, 0.21 fF to VDET, 0.04 fF to each gate). The floating nets hold 8.9 fF of the
   cell's 119.5 fF. The earlier "67 fF on the inner joints" was likely in part those floating nets;
   the old layout was not extracted again to confirm it.
8. **The schematic does not match the extraction at 868.3 MHz (open).** Seen (rfin bench): the gates'
   RF on the schematic is 25.8%, 29.9% and 15.8% under the full extraction's at tt, slow_cold and
   fast_hot with the coil tuned on the extraction; at each netlist's own peak it is 5.5%, 6.1% and
   4.4% over it (tt: 7.24 V/V at 929 MHz against 6.86 at 870 MHz). Cause: the drawn cell's wiring,
   16.7 fF at RFIN (mostly the coupling caps' bottom plates and the feed under them) and 5.4 fF at
   each gate, exists only in the extraction, since a drawn cell's schematic carries no wire loads
   (Amble-wake tool notes, signoff): the schematic's match peaks about 60 MHz high. The resistor's own
   capacitance is in the schematic (three segments as drawn). A side run needed at least 7 fF more at
   RFIN on the schematic to come within 10% at 868.3 MHz. Every bench simulates the extracted core.
   With the degenerated mirrors (make figures, rfin): 29.5, 32.5 and 21.7% under at 868.3 MHz, 5.5,
   6.2 and 4.4% over at each one's own peak. Wire-load capacitors in a drawn cell's schematic
   would stand as extra devices against the layout in LVS (not tried), so the gap stays (pending:
   rf-schematic-agreement).

## Drawn amplifier (layout/core.tcl, wur_amp)

The amplifier is drawn in the same way as the detector and checked by `make drc lvs pex`
(signoff/core.toml). One array of 12 x 12 um cap_cmim units on a 14-um pitch covers the cell,
118 x 126.6 um (14,939 um^2); the devices take about 70 x 42 um of it under rows 1 to 3.

Matching as drawn:
- Caps: 42 identical active units in two halves of 3 x 7 on either side of the mirror axis: CIN
  (20) and CFB (1) with their top plates on VX on the left, CFB the centre unit, at CIN's centroid;
  CP (21) with its top plates on VP on the right. C_in/C_fb = 20 and CP = CIN + CFB by unit count.
  A ring of 30 dummy units (both plates on AVSS) gives every active unit a unit on each side; it
  costs about 6,300 um^2 (without it the cell would be about 88 x 98 um). Each half's top plates
  are one TopMetal1 mesh, its bottom plates one Metal5 plate (VDET left, AVDD right); CFB's plate
  sits in a 0.8-um moat and reaches VCTRL by Via4 in a corner gap.
- VX and VP: a 6-um spine between the halves; each node leaves its half by a TopMetal1 tab to a
  TopVia1/Via4 island, the two islands mirror images at the same height above the input pair.
  Extracted: VX 67.3 fF, VP 68.3 fF of wiring.
- Input pair: one row D A B B A D (A = MN1, B = MN2, 8u/1u units; D dummies with gate, source and
  drain on AVSS) on the axis, between two substrate ties; TAIL joins the four inner and outer
  sources on Metal1 under the row. Tail MNT (4 fingers) on the axis below it.
- Loads: one row D 2 4 1 3 | 3 1 4 2 D of 2 x 8u/2u units (each MPn four fingers of 8u), common
  centroid for all four; D dummies on VDDO. The output mirror MN3/MN4 side by side, with its
  cascodes MN3C/MN4C at its ends.
- The pseudo-resistors and preset switches: the VX group (MPR1, MPR2, MSW) and its mirror, the VP
  group (MPR3, MPR4, MSWP), with the VX and VP ends nearest the axis.
- LVS: signoff drops a device whose gate, source and drain (or both plates) are on one net before
  netgen, and merges parallel units: the 30 dummy caps and the 4 dummy transistors are dropped,
  the units of CIN, CP and the split transistors merged; 24 devices and 8 ports match.

1. **PRESETB under VDET's plate.** Seen: with the PRESET inverter at the left end, PRESETB ran on
   Metal4 under VDET's Metal5 plate: 7.0 fF from PRESETB to VDET. The edge that opens MSW then
   kicks VDET; the part of the kick frozen on VX as the switch opens comes back through CIN when
   the detector restores VDET, so VCTRL moves by C_in/C_fb times it. Fix: the inverter moved to
   the right end, under CP's plate, and PRESETB reaches MSW on Metal3: 0.19 fF.
2. **PRESETB beside the VCTRL bus.** Seen: 3.4 fF from PRESETB to VCTRL (Metal3 lines 0.34 um
   apart over 38 um) against 0.6 fF to VREF. While MSW is closed VCTRL is VX, so the edge put
   about 4 fC on the VX side that the VP side did not see, more than MSW's own channel charge
   (0.15 um^2 of gate), which MSWP's copy is there to cancel. Fix: an AVDD line between PRESETB
   and the VCTRL bus: 0.11 fF to VCTRL, 0.10 fF to VX, 0.17 fF to VP.
3. **VCTRL bus beside D2.** Seen: 8.2 fF from VCTRL to D2 (Metal3 buses 0.3 um apart), in
   parallel with MP4's own gate-drain capacitance. Fix: an AVDD line between the two buses: 2.5 fF.
4. **Metal2 under minimum area at stacked vias.** Seen: Magic's M2.d at 8 places where Via1 and
   Via2 stack on a 0.3-um pad (0.09 um^2 against 0.144). Fix: a 0.42-um Metal2 pad at each.

Wiring capacitance (signoff pex, C only), 405 fF in all: VX 67.3 fF (38.5 to VDET, which adds
0.9% to CIN; 18.0 to AVSS; 2.3 to VCTRL, which adds 1.1% to CFB; 2.5 to VP), VP 68.3 fF (44.4 to
AVDD, 17.5 to AVSS), VCTRL 38.6 fF (15.5 to AVDD, 7.7 to VDET), VDET 99.8 fF (41.3 to AVSS, mostly
its plate to the substrate and the dummy ring), TAIL 11.1 fF, PRESETB 15.6 fF (11.4 to AVDD).

5. **amp_loop could not read the extracted core.** Seen: the bench found the feedback devices by their
   schematic names (CFB, MPR1, MPR2, MSW), which the extracted netlist does not keep (X0 ... Xn); with
   them renamed in a copy, the listen point at tt had no DC solution (gmin and source stepping
   failed) with the extraction's pre_layout=0, and did with pre_layout=1. Fix (benches/amp_loop.py):
   the feedback network is found by connection (every element with terminals on VX and VCTRL, the
   wiring capacitance between them included), and VX and VP are tied at DC by 1e15 H in place of
   the 0.1-TOhm resistors, so the listen point is the one the preset leaves and the solver always
   reaches it. signoff run of signoff/core.toml: phase margin 103.3 / 106.4 / 103.6 deg (tt,
   slow_cold, fast_hot), high-pass 0.29 / 0.012 / 76.7 Hz on the extracted core.
6. **The extracted core cost a third more CPU than the schematic.** Seen: wake took 295 / 278 / 311 s
   of CPU on the extracted core against 232 / 222 / 246 s on the schematic (tt, slow_cold, fast_hot,
   signoff runs); with Magic's netlist as written, 368 / 343 / 377 s. Cause: each finger, capacitor
   unit and resistor segment is an instance (the detector's two 190-um resistors are 38 segments,
   each an r3_cmc device as costly as a MOS), and the detector's couplings under 0.5 fF (216 of
   them) made a 2-us run of coil, pad and detector with a -50 dBm carrier take 2.5 times the
   progress reports of the schematic's. Fix (wur/reduce.py, `make extract`): parallel fingers and
   units merged (m), dummies dropped, series segments merged into one resistor of the drawn length
   (each joint's capacitance to the nearer end), couplings under 0.5 fF moved to AVSS at both ends:
   the same 2-us run then reported about as often as the schematic (49 against 46).
7. **The drawn detector detuned the RF match (open).** Seen: rx on the extracted core (CI run of
   a6dfcf9) shifted 29.2 / 41.5 / 13.9% at tt / slow_cold / fast_hot against 71.4 / 92.0 / 35.7% on the
   schematic, with the amplifier and ring unchanged (the step bench: 35.5 %/mV of VDET at tt on both).
   Cause, as far as read: the coil (227 nH) resonates in series with RFIN's capacitance; the drawn
   detector adds capacitance there (RFIN 16.7 fF of wiring against the schematic's 10 fF estimate, 5.4
   against 2 fF at each gate) and wur/reduce.py lumps each gate resistor's 33 fF half at its gate end,
   more than a distributed line shows at 868 MHz; with Q = 15 a few percent of detuning halves the
   RF at the gates. Not yet done: retune the coil to the extracted RFIN, and keep the resistors in a
   few segments in the reduced netlist.
