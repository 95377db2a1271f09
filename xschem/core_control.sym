v {xschem version=3.4.4 file_version=1.2
* ------------------------------------------------------------------------------
* core_control.sym   symbol of the core control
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
L 4 -120 -180 120 -180 {}
L 4 -120 220 120 220 {}
L 4 -120 -180 -120 220 {}
L 4 120 -180 120 220 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -140 -140 -120 -140 {}
T {VDD} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -140 -100 -120 -100 {}
T {VSS} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VTUNE dir=in sim_pinnumber=3}
L 4 -140 -60 -120 -60 {}
T {VTUNE} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IREF dir=in sim_pinnumber=4}
L 4 -140 -20 -120 -20 {}
T {IREF} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=EN dir=in sim_pinnumber=5}
L 4 -140 20 -120 20 {}
T {EN} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=B0 dir=in sim_pinnumber=6}
L 4 -140 60 -120 60 {}
T {B0} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=B1 dir=in sim_pinnumber=7}
L 4 -140 100 -120 100 {}
T {B1} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=B2 dir=in sim_pinnumber=8}
L 4 -140 140 -120 140 {}
T {B2} -115 134 0 0 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=VBV dir=out sim_pinnumber=9}
L 4 140 -140 120 -140 {}
T {VBV} 115 -146 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=NC dir=out sim_pinnumber=10}
L 4 140 -100 120 -100 {}
T {NC} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=N0 dir=out sim_pinnumber=11}
L 4 140 -60 120 -60 {}
T {N0} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=N1 dir=out sim_pinnumber=12}
L 4 140 -20 120 -20 {}
T {N1} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=N2 dir=out sim_pinnumber=13}
L 4 140 20 120 20 {}
T {N2} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=SBIAS0 dir=out sim_pinnumber=14}
L 4 140 60 120 60 {}
T {SBIAS0} 115 54 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=SBIAS1 dir=out sim_pinnumber=15}
L 4 140 100 120 100 {}
T {SBIAS1} 115 94 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=SBIAS2 dir=out sim_pinnumber=16}
L 4 140 140 120 140 {}
T {SBIAS2} 115 134 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=ENK dir=out sim_pinnumber=17}
L 4 140 180 120 180 {}
T {ENK} 115 174 0 1 0.2 0.2 {}
T {@symname} -40 -210 0 0 0.3 0.3 {}
T {@name} -40 225 0 0 0.2 0.2 {}
