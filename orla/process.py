"""SG13G2 process figures used by hand models (SG13G2 process specification
Rev. 1.2, in the kit's libs.doc): target values."""
RSH_GATPOLY_SAL_OHM = 7.0       # salicided n+ GatPoly sheet, ohm/sq (RSNRSIL, sect. 2.7)
R_CONT_POLY_OHM = 15.0          # Metal1-to-silicide contact on GatPoly, ohm/contact (RCM1NPLY)
RSH_TM2_OHM = 0.011             # TopMetal2 sheet, ohm/sq (RSTM2)
T_TM2_UM = 3.0                  # TopMetal2 thickness (TTM2)
RSH_TM1_OHM = 0.018             # TopMetal1 sheet (RSTM1)
T_TM1_UM = 2.0                  # TopMetal1 thickness (TTM1)
# Height of the TopMetal2 bottom above the substrate: ILD0 0.64 + M1 0.42 +
# 4 x (ILD 0.54 + Mx 0.49) + ILD(M5-TM1) 0.85 + TM1 2.0 + ILD(TM1-TM2) 2.8 um
H_TM2_UM = 0.64 + 0.42 + 4 * (0.54 + 0.49) + 0.85 + 2.0 + 2.8
T_TM1_TM2_UM = 2.8              # TopMetal1-TopMetal2 isolator (TILTM2)
EPS_OX = 4.1                    # effective ILD permittivity (process spec sect. 2.2)
EPS_SI = 11.9
RHO_SUB_OHM_CM = 50.0           # substrate resistivity (RSBLK target)
C_MIM_F_PER_UM2 = 1.5e-15       # CMIMA
RSH_RPPD_OHM = 260.0            # RSRPPD
