* wur_rfpad: light RF ESD at RFIN, chosen over the kit's analog pad cell (about 0.3 pF), which would
* cost about a third of the L-match gain (Amble-wake architecture, "Blocks and ports").
*   XDN  diodevss_2kv  AVSS -> PAD: takes negative zaps in forward bias to AVSS.
*   XDP  diodevdd_2kv  PAD -> AVDD: takes positive zaps in forward bias onto AVDD, whose supply clamp
*                      (in the AVDD pad) closes the path to AVSS.
* The kit's 2 kV HBM ESD diodes (35 um^2, 58 um of edge, series R ~6 to 8 Ohm) are used rather than
* dantenna/dpantenna of the same size: the antenna-diode models carry rs = 2.2e5 Ohm um^2 / area
* (6.3 kOhm at 35 um^2), which is no ESD path and, in series with their 33 fF, loads RFIN with a
* 6.5 kOhm parallel loss at 868.3 MHz (node Q ~ 4, a third of the coil's). Capacitance is the same.
* Each diode model also carries its n-well-to-substrate diode between AVDD and AVSS (not on PAD).
* CPAD is an estimate, not a kit device: a 60 um x 60 um bond pad drawn in the top two metals only
* (no lower metals under it): ~0.006 fF/um^2 x 3600 um^2 to substrate plus ~0.04 fF/um of fringe on
* 240 um of edge, about 32 fF. CWIRE is a wire-load estimate: 25 um of route to the core.
.subckt wur_rfpad PAD AVDD AVSS
XDN AVDD PAD AVSS diodevss_2kv
XDP AVDD PAD AVSS diodevdd_2kv
CPAD PAD AVSS 32f
CWIRE PAD AVSS 5f
.ends wur_rfpad
