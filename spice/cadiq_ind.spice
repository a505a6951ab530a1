* ------------------------------------------------------------------------------------------
* cadiq_ind.spice: lumped tank inductor, Q = 12 at 2.4 GHz
* ------------------------------------------------------------------------------------------
* The coil is off the drawn core. R_s = 2 pi 2.4 GHz 3 nH / 12 = 3.77 ohm, so Q rises with f
* and the parallel tank resistance (w L)^2 / R_s grows as f^2.

.subckt cadiq_ind P N
Lcoil  P  mid  3n
Rloss  mid N   3.77
.ends cadiq_ind
