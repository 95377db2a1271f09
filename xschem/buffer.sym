v {xschem version=3.4.4 file_version=1.2
* ------------------------------------------------------------------------------
* buffer.sym   symbol of the 2f0 buffer
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 140 120 140 {}
L 4 -120 -100 -120 140 {}
L 4 120 -100 120 140 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -140 -60 -120 -60 {}
T {VDD} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -140 -20 -120 -20 {}
T {VSS} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=CS dir=in sim_pinnumber=3}
L 4 -140 20 -120 20 {}
T {CS} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=EN dir=in sim_pinnumber=4}
L 4 -140 60 -120 60 {}
T {EN} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=IREF dir=in sim_pinnumber=8}
L 4 -140 100 -120 100 {}
T {IREF} -115 94 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=COL dir=inout sim_pinnumber=5}
L 4 140 -60 120 -60 {}
T {COL} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=VFEED dir=inout sim_pinnumber=6}
L 4 140 -20 120 -20 {}
T {VFEED} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=RFOUT dir=out sim_pinnumber=7}
L 4 140 20 120 20 {}
T {RFOUT} 115 14 0 1 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} -40 145 0 0 0.2 0.2 {}
