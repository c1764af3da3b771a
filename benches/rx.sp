* rx: amble-wake whole receiver at transistor level with the detection logic in Icarus (d_cosim).
* Power-down pin falls at 5 us; carrier off until a packet at -50 dBm: four preamble chips 1010 then
* four data chips 1001, 10 us each, the first at 125.37 us (off the 1-us reference grid). The logic
* learns the on-sign, phase and threshold from the preamble and strobes all eight chips.
* Figures (wur/post.py): chips_ok (chips decided right, of 8), shift_pct (oscillator frequency change
* between carrier-on and carrier-off chips, from line fits of TAP0's edges), cpu_s.
* Simulated: the four leaf cells as transistors (see the "simulated:" line), the kit's stdcells at the
* domain crossings as transistors, the off-chip coil and the RF pad; the logic is RTL in Icarus.

.include $ROOT/benches/receiver.inc
.include $ROOT/benches/logic.inc

* supplies steady from t = 0
.param vdd_start = {vdd}
.param dvdd_start = {dvdd}

.param prf_dbm = -50
* open-circuit peak of a 50-ohm source delivering prf_dbm into a matched load
.param arf = {2 * sqrt(2 * 50 * pwr(10, (prf_dbm - 30) / 10))}
.param fc = 868.3e6
.param t0 = 125.37u
.param tc = 10u
.param tr = 50n

* ---- RF: OOK carrier behind 50 ohm, envelope with 50-ns edges: chips 1 0 1 0 1 0 0 1 ----
venv env 0 pwl(0 0 {t0} 0 {t0+tr} 1 {t0+tc} 1 {t0+tc+tr} 0
+ {t0+2*tc} 0 {t0+2*tc+tr} 1 {t0+3*tc} 1 {t0+3*tc+tr} 0
+ {t0+4*tc} 0 {t0+4*tc+tr} 1 {t0+5*tc} 1 {t0+5*tc+tr} 0
+ {t0+7*tc} 0 {t0+7*tc+tr} 1 {t0+8*tc} 1 {t0+8*tc+tr} 0)
brf rfsrc 0 v = {arf} * v(env) * sin(2 * pi * fc * time)
rsrc rfsrc ant 50

* ---- the MCU's power-down pin, 50 ohm, 2-ns edges ----
vpd pd_src 0 pwl(0 {dvdd} 5u {dvdd} 5.002u 0)
rpd pd_src pd_pin 50

.save v(tap0) v(chip) v(chip_stb) v(ready) v(preset) v(avdd) v(dvdd) v(xafe.vdet) v(xafe.vctrl)

.control
set num_threads=1
tran 50n 225u
shell sh $ROOT/benches/cpu_time.sh
write rx.raw v(tap0) v(chip) v(chip_stb) v(ready) v(preset) v(avdd) v(dvdd) v(xafe.vdet) v(xafe.vctrl)
.endc
.end
