* rx: the whole amble-wake receiver on transistors, logic in Icarus, decides a -50 dBm packet's 4 + 4 chips.
* PD falls at 5 us, READY rises about 100 us later, and the packet's first chip starts 1.9 us after READY,
* off the 1-us reference grid. Figures (wur/post.py): chips_ok, shift_pct, cpu_s, newton_iters, accepted_points.

.include $ROOT/benches/receiver.inc
.include $ROOT/benches/logic.inc

* supplies ramp up from 0 with the power-down pin high (an operating point with the supplies already up
* failed at slow_cold: "timestep too small" in the pad's ESD diode)
.param vdd_start = 0
.param dvdd_start = 0

.param prf_dbm = -50
* open-circuit peak of a 50-ohm source delivering prf_dbm into a matched load
.param arf = {2 * sqrt(2 * 50 * pwr(10, (prf_dbm - 30) / 10))}
.param fc = 868.3e6
.param t0 = 106.37u
.param tc = 10u
.param tr = 50n

* ---- RF: OOK carrier behind 50 ohm, envelope with 50-ns edges: chips 1 0 1 0 1 0 0 1 ----
venv env 0 pwl(0 0 {t0} 0 {t0+tr} 1 {t0+tc} 1 {t0+tc+tr} 0
+ {t0+2*tc} 0 {t0+2*tc+tr} 1 {t0+3*tc} 1 {t0+3*tc+tr} 0
+ {t0+4*tc} 0 {t0+4*tc+tr} 1 {t0+5*tc} 1 {t0+5*tc+tr} 0
+ {t0+7*tc} 0 {t0+7*tc+tr} 1 {t0+8*tc} 1 {t0+8*tc+tr} 0)
brf rfsrc 0 v = {arf} * v(env) * sin(2 * pi * fc * time)
rsrc rfsrc ant 50

* ---- the MCU's power-down pin: high with DVDD, falls at 5 us; 50 ohm, 2-ns edges ----
vpd pd_src 0 pwl(0 0 2u {dvdd} 5u {dvdd} 5.002u 0)
rpd pd_src pd_pin 50

* ---- step control (the .control block below): trtol 7 reaches the solver only where the block sets
* the variable xtrtol to 7 (ngspice replaces the trtol of a deck with XSPICE devices by xtrtol, or by 1);
* elsewhere it sets xtrtol to 1, the header's trtol.
.option trtol=7
* step pacing, a solver aid joined to nothing of the receiver: two 1-nF capacitors on 40-MHz sines in
* quadrature, on from 90 us. Their truncation test holds every step under 1.7 ns wherever the largest
* step is off, so that the ring's frequency reads as at the 2-ns largest step of whole receiver 11
* (doc/design_notes.md), from before the logic's window at READY on.
vpace pace_on 0 pwl(0 0 90u 0 90.1u 1)
bpace1 pace1 0 v = v(pace_on) * sin(2 * pi * 40e6 * time)
cpace1 pace1 0 1n
bpace2 pace2 0 v = v(pace_on) * cos(2 * pi * 40e6 * time)
cpace2 pace2 0 1n

.save v(tap0) v(chip) v(chip_stb) v(ready) v(preset) v(avdd) v(dvdd) v(xafe.vdet) v(xafe.vctrl)

.control
set num_threads=1
* Step control by stretch (doc/design_notes.md, whole receiver). The tran line gives no largest step,
* so ngspice takes tstep as the largest step, or (tstop - tstart)/50 = 4 us while the variable
* nostepsizelimit is set, and it reads that variable and xtrtol again each time a stopped run resumes.
* - 0 to 106.37 us (supplies, PD falls, bias, preset; READY at about 104.5 us): the truncation test at
*   trtol 1; from 90 us the pacer above holds the steps under 1.7 ns (the ring's frequency read 3%
*   low on the truncation test alone, and the logic's chip window at READY reaches back 10 us).
* - each carrier chip, from its start to 100 ns after its end: a fixed step of tstep (trtol 7: the
*   truncation test neither shortens nor rejects steps), the carrier at 16.5 steps a period. On the
*   truncation test at trtol 1 (about 69 ps a step on average) a quarter of the steps were rejected,
*   and a fixed step reads the detector's output closer to a fine one: the VDET step after 6 us of
*   carrier (this deck stopped at 26.37 us with the packet at 20.37 us, amplifier in preset; tt,
*   extracted core) 0.774 mV there, 0.810 mV at 70 ps, 0.866 mV at 60 ps, 1.026 mV at 30 ps.
* - the chips without carrier and the end: as from 90 us.
set nostepsizelimit
set xtrtol=1
stop when time = 106.37u
stop when time = 116.47u
stop when time = 126.37u
stop when time = 136.47u
stop when time = 146.37u
stop when time = 156.47u
stop when time = 176.37u
stop when time = 186.47u
tran 70p 202u
unset nostepsizelimit
set xtrtol=7
resume
set nostepsizelimit
set xtrtol=1
resume
unset nostepsizelimit
set xtrtol=7
resume
set nostepsizelimit
set xtrtol=1
resume
unset nostepsizelimit
set xtrtol=7
resume
set nostepsizelimit
set xtrtol=1
resume
unset nostepsizelimit
set xtrtol=7
resume
set nostepsizelimit
set xtrtol=1
resume
shell sh $ROOT/benches/cpu_time.sh
* the simulator's own work (wur/rusage.py): Newton iterations, accepted and rejected time points
rusage totiter accept rejected > rx.rusage
write rx.raw v(tap0) v(chip) v(chip_stb) v(ready) v(preset) v(avdd) v(dvdd) v(xafe.vdet) v(xafe.vctrl)
.endc
.end
