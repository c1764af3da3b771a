* start: the whole amble-wake receiver powering up; the beta-multiplier reference's start-up after PD falls.
* AVDD and DVDD ramp from 0 over 2 us with the power-down pin high (the port contract), the pin falls at
* 5 us and the run ends 20 us later. Figures (wur/post.py): bias_settle_us, cpu_s.

.include $ROOT/benches/receiver.inc
.include $ROOT/benches/logic.inc

* supplies ramp up from 0 with the power-down pin high
.param vdd_start = 0
.param dvdd_start = 0

* ---- RF input: no carrier; the antenna's 50 ohm stays at the coil ----
rsrc 0 ant 50

* ---- the MCU's power-down pin: high with DVDD, falls at 5 us; 50 ohm, 2-ns edges ----
vpd pd_src 0 pwl(0 0 2u {dvdd} 5u {dvdd} 5.002u 0)
rpd pd_src pd_pin 50

.save v(xafe.xbias.vr) v(avdd)

.control
set num_threads=1
tran 50n 25u
shell sh $ROOT/benches/cpu_time.sh
* the simulator's own work (wur/rusage.py): Newton iterations, accepted and rejected time points
rusage totiter accept rejected > start.rusage
write start.raw v(xafe.xbias.vr) v(avdd)
.endc
.end
