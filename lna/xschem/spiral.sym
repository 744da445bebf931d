v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=spiral
format="tcleval(X@name @pinlist [string cat @name _w] @model
L@name @@LA [string cat @name _w] @lw )"
lvs_format="L@name @pinlist inductor w=@w s=@s d=@d nr_r=@nr_r"
template="name=L1 model=ind_model w=8u s=2.1u d=100u nr_r=3 lw=1n"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
L 4 -8 -20 -8 20 {}
L 4 20 20 20 30 {}
L 4 -8 20 20 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=LA dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=LB dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=SUB dir=inout}
T {@name} 12 -28 0 0 0.2 0.2 {}
T {inductor2 w=@w s=@s} 12 -14 0 0 0.15 0.15 {}
T {d=@d nr_r=@nr_r} 12 -2 0 0 0.15 0.15 {}
T {@model} 12 10 0 0 0.15 0.15 {}
T {L0=@lw} 12 22 0 0 0.15 0.15 {}
