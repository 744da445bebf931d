v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RFIN dir=in}
L 4 -100 0 -80 0 {}
T {RFIN} -70 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=RFOUT dir=out}
L 4 100 0 80 0 {}
T {RFOUT} 40 -6 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD dir=inout}
L 4 100 20 80 20 {}
T {VDD} 40 14 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 100 40 80 40 {}
T {VSS} 40 34 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=in}
L 4 -100 20 -80 20 {}
T {IBIAS} -70 14 0 0 0.15 0.15 {}
