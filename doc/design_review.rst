Design review of the plan
=========================

The plan ("Amble-wake architecture") was reviewed before design work by reviewers who had no part in
it; the findings and their fixes are in "Amble-wake design review of the plan". A second review of the
plan and the specification, again by reading only (nothing simulated), added cases S1 to S4. A review
of the first cut (R10 to R15), a review of the revised plan (R16 to R20) and a review of the drawn
core (R21 to R27) follow in the same document ("Review of the first cut", "Review of the revised
plan", "Review of the drawn core"). This
table keeps, for each finding, the failing case, its severity, the fix (or the reason for none), and
the test or run that covers it now, or that none does yet and what will. "Covered" names a run that
exists in this project; rows whose cover is not built yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The chain's sign: a carrier raises VDET, the inverting amplifier lowers VCTRL, the NMOS
       starving device slows the ring (50 -> 25 counts at tt, -50 dBm); a logic that waits for a
       rise decides no chip at any corner.
     - serious
     - Sign stated in the plan; since R11 the control device is a PMOS and a carrier RAISES the ring's
       frequency (more edges on "on"). The logic takes "on" as the direction of the first departure
       from idle and never assumes it; the oscillator's current is held between a floor (about 0.3x)
       and a ceiling (about 3.3x).
     - rx at every corner (rows chips_tt, chips): the whole receiver, carrier-on chips now faster;
       the logic's Icarus bench has streams with counts falling and rising on carrier chips
       (tests/rtl); the step bench (VDET +1 mV through the amplifier and oscillator, signed
       step_shift_pct_per_mv) at every corner.
   * - R2
     - The -60 dBm budget closed only at tt: 83 uV at fast_hot, integer counts, a 200-Hz
       high-pass sag, and a detector law that counted stage 1 twice.
     - serious
     - Corrected law dV = (1 + kappa) kappa^2 Vg^2 / (4 U_T); >= 3.7 mV at each gate with pad and
       detuning; bits by comparing a bit's two chip counts; counts at 1/10 period; high-pass <= 100 Hz.
     - Bits by chip pair with an erasure under a quarter of the preamble's per-chip difference
       (rtl/wur_logic.sv; "Amble-wake detection logic", sections "Bits" and "Erasure"): the logic
       bench's streams drift_pair (a baseline drift that a one-chip decision gets wrong), flip_on and
       flip_weak (an erased bit ends the packet), each failing on a copy without its rule
       (tests/test_logic_rules.py). The counts at 1/10 period are in the RTL and its bench. Not covered
       yet: the per bench (row packet_miss) needs the model (pending).
   * - R3
     - osc_settle in whole counts can't resolve 2%: 25 or 26 edges a window at 2.5 MHz.
     - serious
     - Frequency from a line fit of edge times against edge index in each window.
     - wake at every corner (row osc_settle); tests/test_wave.py reads 25.5 periods a window at
       random phase within 0.1%.
   * - R4
     - A sliding 32-chip match aliased addresses (0x1234's frame wakes 0xC48D and 0x891A).
     - serious
     - History cleared at each preamble; the 16 bits after the preamble compared once.
     - The logic bench: 0x1234's frame with ADDR 0xC48D (alias_c48d) and 0x891A (alias_891a), and
       0x0000's with ADDR 0xC000 (alias_c000), raise no WAKE; the right ADDR wakes (addr_right,
       addr_c48d). The planted fault address_sliding_window (signoff/wur.toml; the address matched
       on a sliding 32-chip window) makes those three streams wake and is caught by row logic_bench.
       per's false_wakes comes with the model.
   * - R5
     - One rx run served two netlists: power needs the schematic, osc_shift the extracted core.
     - serious
     - Power from the wake bench; once drawn, every bench runs the extracted core and the schematic
       figure is kept from ``signoff sim --schematic``.
     - wake at tt (row power; on the extracted core in signoff/wur.toml, the schematic figure from
       ``signoff sim --schematic`` in README); rx on the extracted core at every corner and sample
       (row osc_shift).
   * - R6
     - A -20 dBm packet deafens the receiver for milliseconds (seconds when cold).
     - serious
     - The logic re-presets the amplifier after each packet and at a floor or ceiling; detector RF
       caps sized for <= 100 us recovery.
     - The re-preset is built: PRESET for four reference cycles after each packet and after four
       chips at the ring's floor or ceiling, then the idle count relearned (logic bench: fall_tt and
       every packet stream check the pulse; stuck_floor and stuck_ceiling check the floor and ceiling
       pulse; each fails on a copy without its rule). Not built yet: rx_strong (pending) and the
       detector's recovery time (design review R30).
   * - R7
     - The CPU budget did not add up; two rx runs a corner would pass CI's 120 minutes on 2 cores.
     - serious
     - Power moved to wake; rx once a corner plus 3 mismatch samples; rx timed at fast_hot first;
       each bench prints its CPU time.
     - Each bench prints cpu_s (README has them and the CI wall time). rx at 94 MOS instances needs
       about 2,300 s of CPU at each corner and sample (signoff sim; 2,134 to 2,324 s in the CI run of
       f799bf1, 2560 s of CI wall time; 2,464 to 2,528 s in the CI run of 8107d03 under more load,
       3149 s of wall time), around the plan's 40 minutes and inside its
       60-minute time-out (R10, R17; doc/design_notes.md, whole receiver 1-3, 7, 10 and 11); the first
       cut's 15-minute target is missed (``signoff/pending``: budget-cpu).
   * - R8
     - Open-loop gain not budgeted against a closed-loop gain of 20.
     - serious if the kit's Early voltage falls short
     - A0 >= 45 dB at fast_hot.
     - amp_loop at every corner prints loop_gain_db and gain_db.
   * - R9
     - No pad capacitance was simulated: the kit's bondpad subcircuit is empty.
     - serious for the sensitivity budget
     - A pad at RFIN in every RF bench.
     - rx, wake, start and pd carry spice/wur_rfpad.spice (the kit's ESD diodes and an estimated pad
       metal capacitance) at RFIN; README gives its capacitance.
   * - S1
     - Floor recovery pulses PRESET inside every strong packet: at -40 dBm a carrier-on chip pair
       (bits 0,1) sits at the f0/4 floor for a whole chip count, the logic re-presets with the carrier
       on and loses the packet; no row sends a strong packet that must wake.
     - serious (for the re-preset as planned)
     - Rule for the re-preset when it is built: only after at least four consecutive chips at floor
       or ceiling (Manchester never holds a level for more than two); a row that requires WAKE from
       a -20 dBm packet.
     - The re-preset fires only after 40 consecutive reference cycles (four chips) of the chip count
       beyond half or twice the count learned at READY. The logic bench's floor_cold (on chips at 0.31
       of 3.8 MHz) and ceiling_hot (3.33 times 6.2 MHz) packets wake with no pulse inside the packet
       (the longest run beyond a threshold inside a packet read 23 cycles in a copy of the RTL with a
       counter added); a copy that re-presets after
       one chip (tests/rtl/rules/fc_one_chip.patch) fails them. Not built: the row that requires WAKE
       from a -20 dBm packet on the front end (rx_strong, pending).
   * - S2
     - osc_settle compared two unsettled frequencies: with a >= 1.6-ms high-pass, a 4-mV preset
       error is still 8% at 400 us, so a 9.6% error reads as 1.5%.
     - serious
     - The settled frequency from the listening operating point (PD and PRESET low, pseudo-resistors
       settled), not from 400 us into the same run.
     - wake at every corner (row osc_settle) against the listening state's DC solution (see R13):
       missed at every corner now (pending), the leakage shift of the listening point.
   * - S3
     - At -50 dBm and above the preamble search can lock one chip early with the sign inverted
       (sums ending at k read off,on,off,on with a larger raw difference).
     - serious
     - "On" is the direction of the first departure; the alignments k to k+10 are searched and any
       whose first chip is not on is rejected.
     - The logic's Icarus bench: strong shifts at all ten arrival phases (tests/rtl); rx at tt.
   * - S4
     - Power-up with PD already low gives the logic no reset: WAKE and READY may start high and
       PRESET may never be applied.
     - serious
     - Port contract: PD must be high until AVDD, DVDD and CLK_REF are valid (README); a power-on
       reset is not built.
     - wake ramps AVDD and DVDD from 0 with PD high (the contract's sequence) and shows the bias
       start and the wake-up; the Icarus reset test covers the logic's reset from all-X. A power-on
       reset is not built (``signoff/pending``: power-on-reset).
   * - R10
     - The whole receiver is too slow to sign off: rx took 7058 CPU-s at tt and every rx run in the
       first CI run stopped at its 45-minute limit; the ring stretch cost 1,000 to 1,400 points a
       microsecond (fast stdcell edges at the taps, trtol forced to 1 by the XSPICE devices), the
       carrier about 13 s per transistor over rx's 40 us.
     - serious
     - Fewer fast edges and transistors in the simulated netlist: each tap now drives the logic's
       first stdcell as its input capacitance (2.3 fF, the buf_1 A pin in the kit's Liberty), and
       the logic reads the tap through its bridge (an architecture change: the tap crossing cells
       are no longer simulated as transistors); the ring's tap buffers are one NOR each (was a NAND
       and an inverter) sharing one ENB-gated header, and the ring's dummy switches are gone; the
       cells take ENB from the level above as a port (a change of the plan's port table: wur_det,
       wur_amp and wur_osc had only EN and inverted it locally): 186 MOS instances in the whole
       netlist became 136 (printed as mos_count by the deck benches and wake). The packet's first
       chip starts 1.9 us after READY (was 21 us) and rx ends at 202 us (was 225 us); rx minutes =
       60 (design review R17). Failing cases of the change: the crossing's own edges and delay are
       not simulated (the tap's load and swing are); a receiver whose ring still drifts just after
       READY would now see the packet during that drift (the logic bench's drift streams cover the
       idle tracking). A third cut (doc/design_notes.md, whole receiver 10) made the ring's nodes the
       taps: each drives its route and the logic's first stdcell input directly and is pulled low in
       power-down by its own NMOS (an architecture change: the plan's "five equally loaded tap
       buffers" are gone; the five loads stay equal); PD itself is every cell's ENB (one inv_1 makes
       EN); the amplifier takes wur_bias's PMOS gate line PBIAS in place of the IAMP sink (port
       tables: wur_bias AVDD AVSS EN ENB IDET1 IDET2 IOSC VREF PBIAS, wur_amp AVDD AVSS VDET VCTRL
       VREF PBIAS PRESET ENB); power-down switches on nodes that rest at their rail with no current
       are gone: 94 MOS instances. Failing cases of this change: the ring node's slow edges (about
       a stage delay) enter the logic's first stdcell, whose crowbar current on DVDD and whose
       sensitivity to supply noise at the crossing are not simulated (the logic's DVDD power estimate
       must count them); the tap route's capacitance is part of the ring's node load, so f0 moves
       with the drawn route; the nodes start together at enable and rely on the odd loop to leave
       the common mode (wake at every corner shows the ring running). With R11 the port tables
       changed again (wur_bias AVDD AVSS EN ENB IDET1 IDET2 IOSC VREF NBIAS PBIAS; wur_amp AVDD AVSS
       VDET VCTRL VREF NBIAS PRESET ENB; wur_osc AVDD AVSS VCTRL IOSC PBIAS EN ENB TAP[4:0]): 88 MOS
       instances, also with the drawn cells extracted (wur/reduce.py merges their fingers).
     - cpu_s and mos_count of every bench at every corner (README's CPU table, CI run); the CI wall
       time printed by .ci/run.
   * - R11
     - VCTRL rests at VREF, a weak-inversion replica's Vgs (0.108 V at fast_hot): the OTA's NMOS
       cascode has no headroom, A0 14.5 dB and a closed-loop gain of 4 at fast_hot; the -50 dBm
       shift falls to 4.7% there against the 20% row.
     - serious
     - Architecture change (recorded here, the plan's "Signal chain and its sign" otherwise
       holds): the oscillator's control device is a PMOS (MCTL in wur_osc) and VREF its diode
       replica from AVDD (MREP in wur_bias), so VCTRL rests at AVDD - Vsg: 0.72 / 0.91 / 1.11 V at
       slow_cold / tt / fast_hot (amp_loop operating points), 0.35 V or more everywhere, with no
       follower or level shift (R20). A carrier now raises the ring's frequency (R1). Failing cases
       of the change: the OTA's pair must be NMOS at that common mode, and its PMOS loads leave the
       pair about 0.2 V at fast_hot, where VREF is 0.21 V under AVDD; the control leg's ceiling
       limiter sits in MCTL's drain (in the source it cost 26% of the gain), with a small gate (a
       large one coupled into PBIAS and turned the amplifier's loop phase up); power-down needed a
       header on the OTA, on the replica and a footer in the oscillator (1.2 uA at fast_hot
       before; doc/design_notes.md, wur_amp 10 to 14, wur_osc 14, 15, wur_bias 5).
     - amp_loop at every corner (a0_db, gain_db); the step bench (VDET +1 mV) at every corner; rx
       at every corner (row osc_shift: 71.4 / 92.0 / 35.7% on the schematic, 29.2 / 41.5 / 13.9% on
       the extracted core in the CI run of a6dfcf9, missed at fast_hot: the drawn detector detunes
       the match, pending); pd at fast_hot (37.3 nA).
   * - R12
     - The OTA is a five-transistor pair with a cascoded mirror load, not the specified current-mirror
       OTA.
     - moderate
     - The specified current-mirror OTA: NMOS pair MN1/MN2 into PMOS diodes MP1/MP2, mirrored 1:1 to
       one output branch (MP4 sources, MP3 into the NMOS mirror MN3/MN4 sinks), the output's NMOS
       side cascoded by a self-biased cascode (MN3C, MN4C). B = 1; tail 1 uA at tt.
     - amp_loop at every corner (schematic, signoff sim): A0 49.2 / 51.3 / 39.6 dB, closed-loop
       gain 25.4 / 25.5 / 24.3 dB, PM 103.7 / 107.1 / 105.0 deg (tt, slow_cold, fast_hot); on the
       extracted core (signoff run of signoff/core.toml and signoff sim): A0 49.8 / 51.7 / 43.9 dB,
       gain 25.4 / 25.5 / 24.9 dB, PM 103.3 / 106.4 / 103.6 deg. A0 at fast_hot stays under the
       plan's 45 dB (pending: budget-amp-gain).
   * - R13
     - osc_settle has no settled reference: ngspice found no listening operating point for the whole
       receiver.
     - serious
     - The listening state's DC solution (PRESET high, then low from that point, 0.1 TOhm aids at VX
       and VP in the DC runs only; with 1 TOhm the point latched at slow_cold) starts a 15-us listen
       deck of the whole receiver without XSPICE (.ic on VX and VP, one ring node kicked); its
       frequency, by the same line fit, is the settled reference. The two errors, shown apart by
       wake: the preset release moves VCTRL by 0.003 / 0.011 / 0.09 mV (tt / slow_cold / fast_hot,
       vctrl_release_mv against vctrl_preset_mv); gate leakage through the pseudo-resistors moves the
       listening point 5.9 / 4.1 / 1.5 mV under the preset's (vctrl_settled_mv against
       vctrl_100_mv). The DC runs fail where ngspice could not solve the point and fell back to its
       pseudo-transient (wur.netlist.op_fell_back). Both decks run with a 2-ns largest step.
       Open (three attempts recorded in ``signoff/pending``): the leakage shift, from the input pair's
       gate currents, which differ by 16% (doc/design_notes.md, wur_amp 14).
     - wake at every corner (row osc_settle): 9.61 / 7.39 / 2.02% (signoff run, schematic; missed,
       pending); the extracted core's figures in README.
   * - R14
     - High-pass 365 Hz at fast_hot against <= 100 Hz; noise at VDET 20.1 uV (detector) and 34.6 uV
       (amplifier) at tt against 15 uV for the chain.
     - moderate
     - High-pass: the pseudo-resistors' own conduction and the off switches' leakage set it, not the
       pair's gate leakage (a 4x smaller pair changed nothing): pseudo-resistors 0.15u/12u with
       wells on AVDD (reverse body bias), PMOS preset switches 0.3u/0.5u with wells on AVDD. Noise:
       not rerun on the new amplifier (pending: budget-noise).
     - amp_loop hp_hz: 0.29 / 0.012 / 76.7 Hz on the extracted core (tt, slow_cold, fast_hot;
       0.32 / 0.016 / 72.5 Hz schematic) just after PRESET (after long listening it fails: pending
       budget-amp-highpass); block .noise runs not rerun; per on the model (not built).
   * - R15
     - The four .sch files were written by a Python schematic writer as grids of labelled pins.
     - moderate
     - The generators are removed; the four schematics are drawn by hand as the circuit reads (rails
       at top and bottom, wires on the signal path, mirrors and stacks, each device's reason beside
       it). Their netlists equal the generated ones device for device (sorted comparison of the
       xschem netlists). Files open with one short line.
     - Reading the schematics; ``make netlist``.
   * - R16
     - The whole sign-off run no longer fits: 357 to 440 CPU-minutes on the revised budgets.
     - serious
     - bias_start_mismatch reads the short start bench (benches/start.sp: supplies up with PD high,
       PD falls, the run ends 20 us later) in place of five whole wake runs.
     - CI wall time printed by .ci/run; start's cpu_s.
   * - R17
     - rx's 40-minute target is below its own carrier's cost at the first cut's transistor count.
     - serious
     - The transistor count is printed by the deck benches and wake (mos_count: 88 now, with the
       drawn cells' parallel fingers and capacitor units merged into one instance each by
       wur/reduce.py, which keeps the extracted circuit); the packet right after READY; rx
       minutes = 60.
     - rx cpu_s at every corner and sample (README): 2129 to 2282 s in the schematic signoff run;
       2787 to 2874 s on the extracted core in the CI run of a6dfcf9, over the 2,400 s target
       (pending: budget-cpu).
   * - R18
     - The model's benches cost more than their budgets (agree on 8 chips about 45 CPU-minutes).
     - serious
     - To be kept when the model is built: agree on 2 + 2 chips at tt, per <= 10 minutes a corner, the
       model fault aimed at packet_miss.
     - Not built yet (pending: model).
   * - R19
     - wake's budget and the settled reference conflict: five high-pass time constants would be 8
       CPU-hours, and a listen deck at another trtol reads the ring 2.3% off.
     - serious
     - The .ic route, the listen deck on wake's step control (trtol 1).
     - wake at every corner (row osc_settle); wake's cpu_s.
   * - R20
     - A follower ahead of the control device costs kappa and spreads with its Vgs over the corners.
     - serious
     - No follower or level shift: the control device is a PMOS whose rest bias is its own replica
       (R11), so the ring's gain is MCTL's gm/I (1.84 / 1.97 / 1.51 %/mV in block runs at tt,
       slow_cold, fast_hot) and VCTRL's rest level follows the replica, not a shifter.
     - The step bench (VDET +1 mV, amplifier and oscillator with bias and detector) at every corner.
   * - R21
     - The reduced extraction misstated the RF input (RFIN 63.2 fF and 15.1 uS against Magic's full
       53.5 fF and 40.3 uS at tt), and the two 190-um rppd gate resistors, distributed RC lines at
       868 MHz, cost the gates 20% of their RF against the schematic: osc_shift 13.9% at fast_hot on
       the extracted core against the 20% row.
     - serious
     - Gate resistors in rhigh (5.2 times rppd's sheet, a fifth of the body at the same 98 kOhm),
       three straight 10-um segments a gate in schematic and layout; wur/reduce.py keeps chains of
       three or fewer segments as drawn (a longer one as three sections); the coil retuned on the
       faithful netlist (225.5 nH, 82.0 Ohm, Q = 15). RFIN of the simulated netlist within 0.1% (C)
       and 0.6% (G) of the full extraction at every corner; gates 6.90 / 7.16 / 6.36 V/V (4.37 / 4.53
       / 4.02 mV at -60 dBm on the full extraction; budget 3.7 mV) at tt / slow_cold / fast_hot (rfin bench,
       doc/design_notes.md "Drawn detector" 5 to 8). Open: the schematic's gates read 16 to 30%
       under the extraction's at 868.3 MHz (its match peaks about 60 MHz high without the drawn
       wiring; 4 to 6% over at each one's own peak).
     - The rfin bench at every corner (RFIN's C and G against the full extraction, printed as
       rfin_c_err_pct and rfin_g_err_pct; the gates' RF on the three netlists); rx shift_pct at
       every corner and sample (row osc_shift); doc/gate_rf.png.
   * - R22
     - The listening point is set by the input pair's leakage imbalance (16%, MP3 and MP4 at unequal
       Vds) through the pseudo-resistors' exponential law, about 5.4 mV at VCTRL at tt whatever the
       leakage's size: osc_settle 9.86% at tt.
     - serious
     - Not fixed yet: the row stays pending with its three attempts until the specification's other
       parts are built. The analysis for the next attempt (the offset is dI / (2 pi f_HP C_fb) at
       best; equal Vds on MP3 and MP4, and a pseudo-resistor conductance set by a bias) is in
       doc/design_notes.md, wur_amp 15.
     - wake at every corner (row osc_settle, pending).
   * - R23
     - CI's time depended on the machine more than on the design: CPU seconds of the same commit
       differed about twofold between an idle and a loaded machine.
     - serious
     - Every transistor bench prints the simulator's own work beside cpu_s: newton_iters,
       accepted_points and rejected_points from ngspice's rusage (wur/rusage.py); .ci/run prints its
       wall time, the CPU time of everything it ran and their ratio (effective cores).
     - Each bench's points and iterations in CI (README, CPU time); CI's printed wall, CPU and cores.
   * - R24
     - The crossings runner (wur/crossings.py) wrote its own model header as signoff does.
     - moderate
     - crossings/wur_crossings.toml includes signoff/wur.toml and adds the four crossings as
       [[corner]] entries; `make crossings` runs `signoff sim` on it (amp_loop, step, start, pd on
       the extracted core). The runner and its tests are gone.
     - make crossings (doc/crossings.md).
   * - R25
     - No margin at -60 dBm after layout: about 82 uV of VDET step against about 40 uV of chain noise
       in a chip.
     - serious
     - R21's RF first; then the noise bench measures the chain at every corner and the bias, which
       led, was quietened: the beta multiplier's core at 1 uA, the detector's references from
       degenerated PMOS copies, and the detector's mirrors 1:1 over rhigh degeneration at 0.5 uA a
       stage: sigma per chip (pair) 36.8 -> 23.6 uV at tt (doc/design_notes.md, "The chain's noise"
       1 to 10). The plan's 15 uV is still missed (pending: budget-noise); the amplifier, 17 to 18 uV,
       now leads.
     - The noise bench at every corner (sigma_uv and its shares).
   * - R26
     - The -60 dBm row needs a signal-to-noise target at every corner: a bit fails with
       Q(0.53 D / sigma), so D / sigma >= 6.1 (6.5 to show it on 500 packets).
     - serious
     - The noise bench prints D (a -60 dBm carrier run of coil, pad, bias and detector), sigma per
       chip as a bit sees it (the chip-pair difference over the square root of 2) with the shares
       of the bias, the gate resistors, the followers, the sinks and the amplifier, and D / sigma.
       D / sigma 10.14 / 12.34 / 6.54 at tt / slow_cold / fast_hot (README), met at every corner
       with 0.6% of margin at fast_hot.
     - The noise bench at every corner (dsigma); per at -60 dBm on the model (not built).
   * - R27
     - CI's budget in CPU seconds does not hold on a loaded machine once the model's benches arrive
       (about 3.1 effective cores there).
     - serious
     - .ci/run prints its effective cores; rx's step control by stretch (the truncation test alone
       before 90 us, steps under 1.7 ns after, a fixed 70-ps step in the carrier chips: doc/design_notes.md,
       whole receiver 12) keeps its points under the drawn core's review figure (648,648 against
       667,837 at tt) with 23% fewer Newton iterations; wake pays its 2-ns step only from 95 us; the
       new benches are short (rfin about 3 CPU-s a corner, noise about 20). CI runs of ed6caa0 and
       1704d3f: rx 1,094 to 1,137 and 705 to 728 CPU-s for the same iterations; the whole run 1,260 s
       of wall and 7,233 s of CPU (5.74 cores), then 834 s and 4,739 s (5.68 cores).
     - CI's printed wall, CPU and effective cores; rx's accepted_points at every corner and sample.
