* rx: the whole amble-wake receiver on transistors, logic in Icarus, decides a -50 dBm packet's 4 + 4 chips.
* PD falls at 5 us, READY rises about 100 us later, and the packet's first chip starts 1.9 us after READY,
* off the 1-us reference grid. Figures (wur/post.py): chips_ok, shift_pct, cpu_s.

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

.save v(tap0) v(chip) v(chip_stb) v(ready) v(preset) v(avdd) v(dvdd) v(xafe.vdet) v(xafe.vctrl)

.control
set num_threads=1
* largest step 2 ns: between the carrier chips the ring's slow edges would let the truncation test
* take steps that read its frequency a few percent off (doc/design_notes.md, whole receiver 11)
tran 50n 202u 0 2n
shell sh $ROOT/benches/cpu_time.sh
* the simulator's own work (wur/rusage.py): Newton iterations, accepted and rejected time points
rusage totiter accept rejected > rx.rusage
write rx.raw v(tap0) v(chip) v(chip_stb) v(ready) v(preset) v(avdd) v(dvdd) v(xafe.vdet) v(xafe.vctrl)
.endc
.end
