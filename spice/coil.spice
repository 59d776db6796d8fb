* ----------------------------------------------------------------------------
* coil.spice  Differential pi model of the tank coil
* ----------------------------------------------------------------------------
* Q = 10 at 4 GHz is set by the series resistance alone. The shunt capacitance
* stands for the winding's capacitance to substrate, 30 fF per nH at each end.
* The inductance sits 4 % under the sweep's 1.6 nH, so that band 0 still
* reaches 4.05 GHz at 125 C and 1.89 V.

.subckt coil tankp tankn
.param l_diff  = 1.535n
.param r_loss  = {2 * 3.14159265 * 4e9 * l_diff / 10}
.param c_shunt = {30f * l_diff / 1n}

L1    tankp  mid1   {l_diff / 2}
R1    mid1   mid2   {r_loss}
L2    mid2   tankn  {l_diff / 2}
Cp    tankp  0      {c_shunt}
Cn    tankn  0      {c_shunt}
.ends coil
