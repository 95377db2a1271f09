* ------------------------------------------------------------------------------
* detector_constants.spice   published constants of the amplitude reading
* ------------------------------------------------------------------------------
* A = det_gain * (V(VPK) - V(VREP)) + det_offset, in V of differential peak,
* with V(VPK) read just before a rising CLK edge. Minimax fit of the detector
* bench at tt without mismatch (five pin amplitudes, 0.4 to 1.2 V), which
* leaves a conduction-angle residual of 4.4 mV.
.csparam det_gain   = 3.176
.csparam det_offset = 0.1435
