* wur_coil: off-chip series coil of the L-match, A = antenna/50-ohm side, B = RFIN pad.
* It resonates in series with the RFIN node's capacitance at 868.3 MHz: pad (wur_rfpad, ~92 fF at tt)
* plus wur_det as drawn (45.9 fF into its RFIN at 868.3 MHz, tt, reduced extraction: rfin bench) and
* the route to it (8 fF, wur_afe), about 146 fF in all.
* L = 225.5 nH: peak of the gates' RF at 868.3 MHz against L (223 to 228 nH in 0.5-nH steps, R
* following L) at tt, with pad, wur_bias and wur_det as extracted and reduced (rhigh gate resistors,
* the detector's mirrors as first drawn; the rfin bench's deck with the coil altered, tt): 6.854 V/V
* at G1 per volt of source, 6.845 at the former 227 nH, 6.830 at 223 and 228 nH. With the detector's
* degenerated 1:1 mirrors (2 fF less at RFIN) the same sweep at tt peaks at 228.5 nH, 0.55% more RF
* at tt (6.935 against 6.897 V/V), but 0.9% less at fast_hot (6.300 against 6.358 V/V), where the
* noise bench's D / sigma (6.54) would fall under its 6.5 target: L stays at 225.5 nH, which puts
* fast_hot's peak at 867 MHz and tt's at 876 MHz (rfin bench; design aid sweeps of its deck).
* R = omega L / Q = 2 pi 868.3 MHz 225.5 nH / 15 = 82.0 Ohm, Q = 15 at 868.3 MHz (specification).
* A coil of this size needs a self-resonance well above 868 MHz; its winding capacitance is not modelled.
.subckt wur_coil A B
L1 A N1 225.5n
R1 N1 B 82.0
.ends wur_coil
