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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
L 4 -100 0 -80 0 {}
T {IN} -70 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 4 100 0 80 0 {}
T {OUT} 40 -6 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 100 20 80 20 {}
T {VSS} 40 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sw6_on dir=in}
L 4 -100 20 -80 20 {}
T {sw6_on} -70 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=sw6_off dir=in}
L 4 -100 40 -80 40 {}
T {sw6_off} -70 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sw12_on dir=in}
L 4 -100 60 -80 60 {}
T {sw12_on} -70 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=sw12_off dir=in}
L 4 -100 80 -80 80 {}
T {sw12_off} -70 74 0 0 0.15 0.15 {}
