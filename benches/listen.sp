* listen: amble-wake whole receiver started at its listening operating point: power-down pin low,
* PRESET low, the amplifier's pseudo-resistors settled (the DC solution), carrier off. This is the
* state a receiver reaches long after it wakes; its oscillator frequency is the settled value that
* wake's frequency 100 us after enable is judged against, and its supply power is the listening power.
* No logic acts in this run: PRESET's buffer input is held low by the bench. One ring node is held at
* 0 V for the operating point (.ic, released at t = 0) so that the ring starts from a defined state.
.include $ROOT/benches/receiver.inc

.param vdd_start = {vdd}
.param dvdd_start = {dvdd}

rsrc 0 ant 50
vpd pd_pin 0 0
vpre preset_l 0 0
.ic v(xafe.xosc.ring0) = 0

.save v(tap0) v(avdd) v(xafe.xbias.vr) v(xafe.vctrl) v(xafe.vref) i(vavdd)

.control
set num_threads=1
tran 50n 20u
shell sh $ROOT/benches/cpu_time.sh
let p_avdd = -v(avdd) * i(vavdd)
write listen.raw v(tap0) v(avdd) v(xafe.xbias.vr) v(xafe.vctrl) v(xafe.vref) p_avdd
.endc
.end
