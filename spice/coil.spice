* wur_coil: off-chip series coil of the L-match, A = antenna/50-ohm side, B = RFIN pad.
* It resonates in series with the RFIN node's capacitance at 868.3 MHz: pad (wur_rfpad, ~92 fF at tt)
* plus wur_det's two coupling branches and route (~55 fF), 147 fF in all; the gain from the source's
* open-circuit voltage to RFIN is X/(50 + R_L + R_node) ~ 1240/(50 + 83 + 22) ~ 8 at tt.
* L = 227 nH: peak of an L sweep at tt (200 to 240 nH) with pad and detector, schematic.
* R = omega L / Q = 2 pi 868.3 MHz 227 nH / 15 = 82.6 Ohm, Q = 15 at 868.3 MHz (specification).
* A coil of this size needs a self-resonance well above 868 MHz; its winding capacitance is not modelled.
.subckt wur_coil A B
L1 A N1 227n
R1 N1 B 82.6
.ends wur_coil
