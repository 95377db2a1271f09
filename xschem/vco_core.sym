v {xschem version=3.4.4 file_version=1.2
* ------------------------------------------------------------------------------
* vco_core.sym   symbol of the VCO core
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
L 4 -120 -260 120 -260 {}
L 4 -120 260 120 260 {}
L 4 -120 -260 -120 260 {}
L 4 120 -260 120 260 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -140 -220 -120 -220 {}
T {VDD} -115 -226 0 0 0.2 0.2 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -140 -180 -120 -180 {}
T {VSS} -115 -186 0 0 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VTUNE dir=in sim_pinnumber=8}
L 4 -140 -140 -120 -140 {}
T {VTUNE} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=IREF dir=in sim_pinnumber=9}
L 4 -140 -100 -120 -100 {}
T {IREF} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VBV dir=in sim_pinnumber=10}
L 4 -140 -60 -120 -60 {}
T {VBV} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=NC dir=in sim_pinnumber=11}
L 4 -140 -20 -120 -20 {}
T {NC} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=N0 dir=in sim_pinnumber=12}
L 4 -140 20 -120 20 {}
T {N0} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=N1 dir=in sim_pinnumber=13}
L 4 -140 60 -120 60 {}
T {N1} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=N2 dir=in sim_pinnumber=14}
L 4 -140 100 -120 100 {}
T {N2} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=SBIAS0 dir=in sim_pinnumber=15}
L 4 -140 140 -120 140 {}
T {SBIAS0} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=SBIAS1 dir=in sim_pinnumber=16}
L 4 -140 180 -120 180 {}
T {SBIAS1} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=SBIAS2 dir=in sim_pinnumber=17}
L 4 -140 220 -120 220 {}
T {SBIAS2} -115 214 0 0 0.2 0.2 {}
B 5 137.5 -222.5 142.5 -217.5 {name=DP dir=inout sim_pinnumber=3}
L 4 140 -220 120 -220 {}
T {DP} 115 -226 0 1 0.2 0.2 {}
B 5 137.5 -182.5 142.5 -177.5 {name=DN dir=inout sim_pinnumber=4}
L 4 140 -180 120 -180 {}
T {DN} 115 -186 0 1 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=GP dir=inout sim_pinnumber=5}
L 4 140 -140 120 -140 {}
T {GP} 115 -146 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=GN dir=inout sim_pinnumber=6}
L 4 140 -100 120 -100 {}
T {GN} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=CS dir=inout sim_pinnumber=7}
L 4 140 -60 120 -60 {}
T {CS} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=ENK dir=in sim_pinnumber=18}
L 4 140 -20 120 -20 {}
T {ENK} 115 -26 0 1 0.2 0.2 {}
T {@symname} -40 -290 0 0 0.3 0.3 {}
T {@name} -40 265 0 0 0.2 0.2 {}
