* The cells of bench detector
* peak_detector
.subckt peak_detector VDD VSS DP DN
.ends peak_detector
* strongarm
.subckt strongarm VDD VSS CLK INP INN OUT
.ends strongarm
