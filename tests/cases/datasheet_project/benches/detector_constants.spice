* synthetic constants of the amplitude reading
.csparam det_gain   = 3.000
.csparam det_offset = 0.1500
