# Hand-computed reference for one inductor2 geometry (worked on paper, not
# from the model code):
#   d_out = 80 + 2*3*4 + 2*2*2.1 = 112.4 um, d_avg = 96.2 um, rho = 0.1684
#   L = 2.25 mu0 9 * 96.2e-6 / (1 + 3.55*0.1684) = 1.532 nH   (Mohan, octagon)
#   length = 8 tan(22.5) (84 + 96.2 + 108.4) + 2*30 = 1016.3 um
#   R_dc = 0.011 * 1016.3 / 4 = 2.795 ohm; delta(5.25 GHz, 3.3e-8 ohm m) = 1.26 um
#   R = R_dc * 3 / (1.26 (1 - exp(-3/1.26))) = 7.33 ohm
- {w: 4, s: 2.1, d: 80, nr: 3, d_out_um: 112.4, l_nh: 1.532, r_ohm: 7.33}
