v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
T {@symname} -70 -110 0 0 0.3 0.3 {}
T {@name} -70 85 0 0 0.25 0.25 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
L 4 -100 -40 -80 -40 {}
T {CLK} -75 -48 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INP} -75 -8 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
L 4 -100 40 -80 40 {}
T {INN} -75 32 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
L 4 80 -40 100 -40 {}
T {OUT} 75 -48 0 1 0.2 0.2 {}
