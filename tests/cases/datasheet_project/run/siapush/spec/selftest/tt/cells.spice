* The cells of bench selftest
* vco_core, extracted by the project
* vco_core
.subckt vco_core VDD VSS DP DN
.ends vco_core
* core_control
.subckt core_control VDD VSS
.ends core_control
* peak_detector
.subckt peak_detector VDD VSS DP DN
.ends peak_detector
