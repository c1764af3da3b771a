* wur_afe: the analog front end of amble-wake, the level above the four leaf cells.
* Hand-written SPICE (Amble-wake architecture, "Blocks and ports"): bias, detector, amplifier and
* ring oscillator, the power-down level input and the wire loads of the nets that join the cells.
* Ports: AVDD AVSS RFIN PD PRESET TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]
*   RFIN    from the pad (outside this level; the coil and pad sit in the bench).
*   PD      power-down level input, 1 = off, full swing on AVDD from a kit stdcell buffer.
*   PRESET  amplifier preset, 1 = unity feedback, from a kit stdcell buffer.
*   TAP[]   oscillator taps, full swing on AVDD, each driving one stdcell input on DVDD.
.subckt wur_afe AVDD AVSS RFIN PD PRESET TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]
* PD becomes EN (1 = on) and ENB (1 = off) through kit stdcells on AVDD: inv_1 and buf_1 are the
* smallest cells; their loads are gates only, and they draw leakage alone when static.
xpden EN PD AVDD AVSS sg13g2_inv_1
xpdenb ENB PD AVDD AVSS sg13g2_buf_1
xbias AVDD AVSS EN ENB IDET1 IDET2 IAMP IOSC VREF wur_bias
xdet AVDD AVSS RFIN VDET IDET1 IDET2 EN wur_det
xamp AVDD AVSS VDET VCTRL VREF IAMP PRESET EN wur_amp
xosc AVDD AVSS VCTRL IOSC EN TAP[4] TAP[3] TAP[2] TAP[1] TAP[0] wur_osc
* Wire loads of the upper nets, estimated at 0.2 fF/um of Metal2/Metal3 route over the planned
* floorplan (bias at one side; detector beside the pad; amplifier between detector and oscillator).
cw_rfin RFIN AVSS 8f      $ 40 um from the pad to the detector's coupling caps
cw_vdet VDET AVSS 4f      $ 20 um, detector to amplifier input cap
cw_vctrl VCTRL AVSS 10f   $ 50 um, amplifier to oscillator
cw_vref VREF AVSS 30f     $ 150 um, bias to amplifier
cw_idet1 IDET1 AVSS 20f   $ 100 um, bias to detector
cw_idet2 IDET2 AVSS 20f   $ 100 um
cw_iamp IAMP AVSS 20f     $ 100 um
cw_iosc IOSC AVSS 30f     $ 150 um, bias to oscillator
cw_en EN AVSS 60f         $ 300 um, to all four cells
cw_enb ENB AVSS 10f       $ 50 um, to the bias cell
cw_pd PD AVSS 10f         $ 50 um from the macro's PD buffer
cw_preset PRESET AVSS 20f $ 100 um from the logic's PRESET buffer
.ends wur_afe
