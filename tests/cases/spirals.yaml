# Hand-computed references for the spiral model (worked on paper from the
# published formulas, not from the model code).  mu0 / (2 pi) = 2e-7 H/m.
#
# closed_form: one inductor2 geometry through Mohan's modified Wheeler form
#   d_out = 80 + 2*3*4 + 2*2*2.1 = 112.4 um, d_avg = 96.2 um, rho = 0.1684
#   L = 2.25 mu0 9 * 96.2e-6 / (1 + 3.55*0.1684) = 1.532 nH   (octagon)
closed_form:
  - {w: 4, s: 2.1, d: 80, nr: 3, d_out_um: 112.4, l_nh: 1.532}
#
# partial_l: Greenhouse's terms (Grover's formulas), sections w = 6 um, t = 3 um
#   single bar, l = 100 um:
#     L = 2e-7 * 100e-6 * (ln(200/9) + 0.50049 + 9/300)
#       = 2e-11 * (3.10109 + 0.50049 + 0.03000) = 72.632 pH
#   two parallel bars, l = 100 um, aligned, 30 um apart (centres), same direction:
#     M = 2e-11 * (ln(10/3 + sqrt(1 + 100/9)) - sqrt(1 + 0.09) + 0.3)
#       = 2e-11 * (1.91887 - 1.04403 + 0.30000) = 23.497 pH   (opposite direction: -23.497 pH)
#   one square turn, centre-line side 100 um (four bars of 100 um; the two
#   pairs of opposite sides carry opposite currents 100 um apart; sides at a
#   right angle have no mutual inductance):
#     M(100 um apart) = 2e-11 * (ln(1 + sqrt 2) - sqrt 2 + 1) = 2e-11 * 0.46716 = 9.343 pH
#     L = 4 * 72.632 - 2 * 2 * 9.343 = 253.154 pH
partial_l:
  w_um: 6
  t_um: 3
  bar_100um_ph: 72.632
  parallel_100um_30um_ph: 23.497
  square_100um_ph: 253.154
#
# capacitance: the kit's stack (its extraction file): TopMetal2 bottom 11.63 um
# above the silicon, 3.0 um thick, in oxide er 4.1; TopMetal1 top 8.83 um, so
# 2.8 um of oxide (er 4.1) to TopMetal2; from the silicon to TopMetal2 the
# slabs in series give er = 11.63 / (0.4/8.85 + 0.4/3.95 + 0.04/6.5 + 10.79/4.1)
# = 4.17696.  er eps0 (er 4.1) = 3.63014e-11 F/m.
#   hairpin in TopMetal2, w = 6 um: up 100 um, across 8.1 um, down 100 um
#   (2.1 um between the two long sides); Sakurai-Tamaru two lines:
#     (0.03 w/h + 0.83 t/h - 0.07 (t/h)^0.222) (s/h)^-1.34
#     = (0.015477 + 0.214101 - 0.051815) * 9.91083 = 1.761781
#     c' = 1.761781 * 3.63014e-11 = 6.39540e-11 F/m, over 100 um: 6.3954 fF
#   voltage between facing points at height y: (208.1 - 2 y) / 208.1 of the
#   port voltage; its mean square over y = 0..100 um:
#     ((208.1^3 - 8.1^3) / 6) / 100 / 208.1^2 = 0.346813
#   C_turn = 6.3954 fF * 0.346813 = 2.2180 fF
#   crossing: TopMetal2 (0,0)->(100,0), (100,0)->(100,50), (100,50)->(50,50),
#   then TopMetal1 (50,50)->(50,-50), all 6 um wide: the TopMetal1 bar passes
#   under the first one, 36 um^2 at path positions 50 and 250 of 300 um:
#     C = 3.63014e-11 * 36e-12 / 2.8e-6 = 0.46673 fF, times (200/300)^2: 0.20744 fF
#   to the substrate, 1000 um^2 of plate and 200 um of outline (Sakurai-Tamaru one line):
#     4.17696 * 8.854e-12 * (1.15 * 1000e-12 / 11.63e-6 + 1.40 * (3/11.63)^0.222 * 200e-6)
#     = 11.3221 fF
capacitance:
  hairpin_c_turn_ff: 2.2180
  crossing_c_cross_ff: 0.20744
  plate_1000um2_outline_200um_c_ox_ff: 11.3221
