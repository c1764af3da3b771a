* wur_afe: amble-wake's analog front end: the four leaf cells and the wire loads of the nets between them.
* RFIN comes from the pad; PD (1 = off) and PRESET from kit stdcell buffers; TAP[] swing fully on AVDD.
.subckt wur_afe AVDD AVSS RFIN PD PRESET TAP[4] TAP[3] TAP[2] TAP[1] TAP[0]
* PD itself (from its stdcell buffer) is every cell's ENB (1 = off); one kit inv_1 on AVDD, the smallest
* cell, makes EN (1 = on). No cell has an inverter of its own; the loads are gates only.
xpden EN PD AVDD AVSS sg13g2_inv_1
xbias AVDD AVSS EN PD IDET1 IDET2 IOSC VREF NBIAS PBIAS wur_bias
xdet AVDD AVSS RFIN VDET IDET1 IDET2 EN PD wur_det
xamp AVDD AVSS VDET VCTRL VREF NBIAS PRESET PD wur_amp
xosc AVDD AVSS VCTRL IOSC PBIAS EN PD TAP[4] TAP[3] TAP[2] TAP[1] TAP[0] wur_osc
* Wire loads of the upper nets, estimated at 0.2 fF/um of Metal2/Metal3 route over the planned
* floorplan (bias at one side; detector beside the pad; amplifier between detector and oscillator).
cw_rfin RFIN AVSS 8f      $ 40 um from the pad to the detector's coupling caps
cw_vdet VDET AVSS 4f      $ 20 um, detector to amplifier input cap
cw_vctrl VCTRL AVSS 10f   $ 50 um, amplifier to oscillator
cw_vref VREF AVSS 30f     $ 150 um, bias to amplifier
cw_idet1 IDET1 AVSS 20f   $ 100 um, bias to detector
cw_idet2 IDET2 AVSS 20f   $ 100 um
cw_nbias NBIAS AVSS 20f   $ 100 um, bias to amplifier (NMOS gate line)
cw_pbias PBIAS AVSS 30f   $ 150 um, bias to oscillator (PMOS gate line)
cw_iosc IOSC AVSS 30f     $ 150 um, bias to oscillator
cw_en EN AVSS 50f         $ 250 um, to the bias, detector and oscillator
cw_pd PD AVSS 70f         $ 350 um, from the macro's PD buffer to the inverter and all four cells (ENB)
cw_preset PRESET AVSS 20f $ 100 um from the logic's PRESET buffer
.ends wur_afe
