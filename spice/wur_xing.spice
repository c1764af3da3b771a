* wur_xing: kit standard cells where digital signals cross between the front end (AVDD) and the logic (DVDD).
.subckt wur_xing DVDD DVSS PD_PIN PRESET_L TAP[4] TAP[3] TAP[2] TAP[1] TAP[0] PD PRESET
* PD_PIN (the macro's power-down pin, 1 = off) -> PD to wur_afe and the logic; PRESET_L (the logic's
* output) -> PRESET to wur_afe. buf_1 is the smallest buffer; each drives one short net.
xbpd PD PD_PIN DVDD DVSS sg13g2_buf_1
xbpre PRESET PRESET_L DVDD DVSS sg13g2_buf_1
* Each tap drives the input of the logic's first stdcell, a buf_1 on DVDD (A pin 2.26 fF in the kit's
* typical Liberty); the cell itself is left out of the simulation: its output edges, a few tens of ps,
* only set the solver's steps (Amble-wake design review R10), and the logic reads the tap directly.
cin_t4 TAP[4] DVSS 2.3f
cin_t3 TAP[3] DVSS 2.3f
cin_t2 TAP[2] DVSS 2.3f
cin_t1 TAP[1] DVSS 2.3f
cin_t0 TAP[0] DVSS 2.3f
.ends wur_xing
