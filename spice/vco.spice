* ----------------------------------------------------------------------------
* vco.spice  LC VCO: coil, core and capacitor bank
* ----------------------------------------------------------------------------

.subckt vco tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast vctrl itail vdd vss
Xcoil  tankp tankn coil
Xcore  tankp tankn tail0 tail1 tail2 tail3 tail_fast itail vdd vss vco_core
Xcaps  tankp tankn band0 band1 band2 band3 vctrl vdd vss vco_caps
.ends vco
