* wake: amble-wake whole receiver powering up and waking with the carrier off, logic in Icarus (d_cosim).
* The wake run of benches/wake.py, which puts the kit header and the leaf cells in front of this deck
* and reads wake.raw. AVDD and DVDD ramp from 0 over 2 us with the power-down pin high (it follows
* DVDD, as an MCU pin held high does: the port contract), the pin falls at 5 us; the logic holds
* PRESET for 40 reference cycles and raises READY at 100. The run ends 107 us after the fall.
* Read from it (benches/wake.py): bias_settle_us, f100_mhz, the VCTRL levels during and after preset
* and at 100 us, power_uw. Simulated: the four leaf cells as transistors, the kit's stdcells at the
* crossings, the coil and the RF pad; the logic is RTL in Icarus.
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

.save v(tap0) v(avdd) v(dvdd) v(xafe.xbias.vr) v(xafe.vctrl) v(xafe.vref) v(preset) i(vavdd)

.control
set num_threads=1
* Until 95 us (supplies, PD falls, bias, preset) the truncation test alone: the tran line gives no
* largest step and the variable nostepsizelimit is set, so ngspice's largest step is (tstop)/50. At
* 95 us, 5 us before the f100 window, the run stops, unsets it and resumes with tstep, 2 ns, as its
* largest step, as in the listen run of benches/wake.py (TMAX; its check_tran holds this deck to it):
* the ring's slow edges let the truncation test read its frequency a few percent off without it.
set nostepsizelimit
stop when time = 95u
tran 2n 112u
unset nostepsizelimit
resume
let p_avdd = -v(avdd) * i(vavdd)
write wake.raw v(tap0) v(avdd) v(dvdd) v(xafe.xbias.vr) v(xafe.vctrl) v(xafe.vref) v(preset) p_avdd
* the simulator's own work (wur/rusage.py): Newton iterations, accepted and rejected time points
rusage totiter accept rejected > wake.rusage
quit
.endc
.end
