* ----------------------------------------------------------------------------
* vco_tank.spice  Small tank hierarchy for the device-voltage tests
* ----------------------------------------------------------------------------

.subckt core tankp tankn tail0 itail vdd vss
XMN1 tankp tankn tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=140 nf=28
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' m=1
XMN2 tankn tankp tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=140 nf=28 m=1
XMP1 tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=364 nf=73 m=1
XMP2 tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=364 nf=73 m=1
XMT0 tail gate0 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.25 w=40 nf=8 m=1
* switch on the mirror gate line, off the tank
XMG0 gate0 tail0 itail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1
.ends core

.subckt caps tankp tankn band0 vctrl vdd vss
XCA0 tankp bankp0 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1 m=1
XCB0 tankn bankn0 sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45 MF=1 m=1
XMS0 bankp0 band0 bankn0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=19 nf=4 m=1
XRA0 bandb0 bankp0 vss sky130_fd_pr__res_high_po W=0.35 L=40 mult=1 m=1
Mbias bankn0 bandb0 mid vss nmos_plain W=1 L=1
XMI0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XCCA1 tankp gatea1 sky130_fd_pr__cap_mim_m3_1 W=23.1 L=23.1 MF=1 m=1
XMVA1 vdd gatea1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=72 nf=14 m=1
XRGA1 vctrl gatea1 vss sky130_fd_pr__res_high_po W=1 L=4 mult=1 m=1
XCPA tankp vss sky130_fd_pr__cap_mim_m3_1 W=6.8 L=6.8 MF=1 m=1
C1 tankp band0 1f
.ends caps

.subckt coil tankp tankn
L1 tankp tankn 1.6n
.ends coil

.subckt vco tankp tankn band0 tail0 vctrl itail vdd vss
Xcoil tankp tankn coil
Xcore tankp tankn tail0 itail vdd vss core
Xcaps tankp tankn band0 vctrl vdd vss caps
.ends vco
