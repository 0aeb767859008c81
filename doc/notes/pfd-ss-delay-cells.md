# Detector: kit delay cell fails at ss and 125 C

The first pump bench run at ss stopped before its first time step. ngspice reported `Fatal: Dsub = -0.0586 is negative` and `Fatal: Pclm = -0.145 is not positive` while checking the BSIM4 parameters of the hvt PMOS bin that the kit's dlygate4sd3_1 uses (W 0.42 um, L 0.5 um) at 125 C. No other kit cell in the detector uses that bin.

Each of the two dlygate4sd3_1 in the wide window is now three dlygate4sd2_1 (L 0.18 um). A dlygate4sd3_1 takes 375 ps at tt and a dlygate4sd2_1 122 to 153 ps, so the window grows by about 50 ps at tt. The window thresholds given in pfd-design.md were measured with the old cells and have not been measured again.
