* receiver.inc: the whole amble-wake receiver's transistors as every whole-receiver bench drives
* them. The deck supplies the RF source at node ant (50 ohm), the power-down pin's source at node
* pd_pin (through 50 ohm), the logic's PRESET output at node preset_l (benches/logic.inc, or a bench
* source where no logic acts), the parameters vdd_start and dvdd_start (the supplies at t = 0; they
* reach vdd and dvdd at 2 us) and the analysis.
*   supplies AVDD and DVDD, each through 1 ohm; off-chip coil and RF pad at RFIN; wur_afe (the four
*   leaf cells); wur_xing (kit stdcells at the domain crossings, the taps' first stdcell as its input
*   capacitance).

.include $ROOT/spice/coil.spice
.include $ROOT/spice/wur_rfpad.spice
.include $ROOT/spice/wur_afe.spice
.include $ROOT/spice/wur_xing.spice

vavdd avdd_s 0 pwl(0 {vdd_start} 2u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 {dvdd_start} 2u {dvdd})
rdvdd dvdd_s dvdd 1

xcoil ant rfin wur_coil
xpad rfin avdd 0 wur_rfpad
xafe avdd 0 rfin pd preset tap4 tap3 tap2 tap1 tap0 wur_afe
xxing dvdd 0 pd_pin preset_l tap4 tap3 tap2 tap1 tap0 pd preset wur_xing

