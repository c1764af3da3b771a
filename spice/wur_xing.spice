* wur_xing: the kit standard cells at transistor level that carry digital signals between the analog
* front end (AVDD) and the detection logic (DVDD), as the Amble-wake architecture ("Blocks and
* ports") places them. Hand-written SPICE, the level above wur_afe.
* Ports: DVDD DVSS PD_PIN PRESET_L TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]
*        PD PRESET TAPD[4] TAPD[3] TAPD[2] TAPD[1] TAPD[0]
*   PD_PIN    the macro's power-down pin (1 = off)        -> PD to wur_afe and to the logic
*   PRESET_L  the logic's PRESET output                    -> PRESET to wur_afe
*   TAP[]     the ring's taps from wur_afe                 -> TAPD[] to the logic's counters
.subckt wur_xing DVDD DVSS PD_PIN PRESET_L TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]
+ PD PRESET TAPD[4] TAPD[3] TAPD[2] TAPD[1] TAPD[0]
* buf_1: the smallest buffer; each drives one short net (gates of two inverters, or one counter input)
xbpd PD PD_PIN DVDD DVSS sg13g2_buf_1
xbpre PRESET PRESET_L DVDD DVSS sg13g2_buf_1
xbt4 TAPD[4] TAP[4] DVDD DVSS sg13g2_buf_1
xbt3 TAPD[3] TAP[3] DVDD DVSS sg13g2_buf_1
xbt2 TAPD[2] TAP[2] DVDD DVSS sg13g2_buf_1
xbt1 TAPD[1] TAP[1] DVDD DVSS sg13g2_buf_1
xbt0 TAPD[0] TAP[0] DVDD DVSS sg13g2_buf_1
* Wire loads into the logic, 0.2 fF/um over an estimated 50 um each, plus one flop's clock pin (~2 fF)
cw_t4 TAPD[4] DVSS 12f
cw_t3 TAPD[3] DVSS 12f
cw_t2 TAPD[2] DVSS 12f
cw_t1 TAPD[1] DVSS 12f
cw_t0 TAPD[0] DVSS 12f
.ends wur_xing
