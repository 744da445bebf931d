* made up for the conformance check's tests (tests/test_conformance.py): the models file an LNA bench includes (a spiral's model, a transistor with its gate resistor), metal resistors through the kit's Rparasitic
.subckt ind_lg LA LB SUB W
XR0 W n0 Rparasitic R=4.91074
XRk0 n0 LB Rparasitic R=0.104871
Lk0 n0 LB 9.63637e-12
Cp LA LB 2.26067e-14
Cox1 LA s1 5.38515e-14
Rsi1 s1 SUB 1545.51
Csi1 s1 SUB 3.40866e-14
Cox2 LB s2 5.38515e-14
Rsi2 s2 SUB 1545.51
Csi2 s2 SUB 3.40866e-14
.ends ind_lg
.subckt lna_m1 d g s b w=1u l=0.13u ng=1 m=1
Rg g gi {(7.0*(w/ng)/(3*l) + 15.0)/ng}
X1 d gi s b sg13_lv_nmos w={w} l={l} ng={ng} m={m} rfmode=0
.ends lna_m1
