* pd: amble-wake whole receiver enabled for 50 us, then powered down: the power-down pin falls at 5 us
* and rises at 55 us; the run ends at 95 us. Figure (wur/post.py): idd_na, the mean AVDD current over the
* last 20 us. The current comes from a transient, not an operating point, so no latch is left
* metastable. Simulated: the four leaf cells as transistors (see the "simulated:" line), the kit's
* stdcells at the domain crossings; the logic is RTL in Icarus and holds PRESET while PD is high.

.include $ROOT/benches/receiver.inc
.include $ROOT/benches/logic.inc

* supplies ramp up from 0 with the power-down pin high, as in rx and start: with the supplies steady
* from t = 0 the operating point failed at the ss, 1.08 V, 0 C crossing with typical passives ("timestep
* too small" after gmin stepping; make crossings, doc/crossings.md)
.param vdd_start = 0
.param dvdd_start = 0

* ---- RF input: no carrier; the antenna's 50 ohm stays at the coil ----
rsrc 0 ant 50

* ---- the MCU's power-down pin, 50 ohm, 2-ns edges; it rises with DVDD ----
vpd pd_src 0 pwl(0 0 2u {dvdd} 5u {dvdd} 5.002u 0 55u 0 55.002u {dvdd})
rpd pd_src pd_pin 50

.save v(avdd) i(vavdd) v(tap0)

.control
set num_threads=1
tran 50n 95u
shell sh $ROOT/benches/cpu_time.sh
* the simulator's own work (wur/rusage.py): Newton iterations, accepted and rejected time points
rusage totiter accept rejected > pd.rusage
let i_avdd = -i(vavdd)
write pd.raw v(avdd) i_avdd v(tap0)
.endc
.end
