v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
T {@symname} -70 -130 0 0 0.3 0.3 {}
T {@name} -70 105 0 0 0.25 0.25 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 120 0 100 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=DP dir=in}
L 4 -100 -60 -80 -60 {}
T {DP} -75 -68 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DN dir=in}
L 4 -100 -20 -80 -20 {}
T {DN} -75 -28 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TEST dir=in}
L 4 -100 20 -80 20 {}
T {TEST} -75 12 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VPK dir=out}
L 4 80 -60 100 -60 {}
T {VPK} 75 -68 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VREP dir=out}
L 4 80 -20 100 -20 {}
T {VREP} 75 -28 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=AMPP dir=out}
L 4 80 20 100 20 {}
T {AMPP} 75 12 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=AMPN dir=out}
L 4 80 60 100 60 {}
T {AMPN} 75 52 0 1 0.2 0.2 {}
