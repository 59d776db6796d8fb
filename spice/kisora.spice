* ----------------------------------------------------------------------------
* kisora.spice  Kisora PLL top level
* ----------------------------------------------------------------------------
* A deck that uses these includes spice/coil.spice, spice/vco.spice and
* spice/divider.spice beside this file, and the leaf cells from build/sch.

* ---- tank and its loads ------------------------------------------------------
* One supply pin for each block group, so a bench can read each group's current.
.subckt kisora_osc tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast vctrl
+ rst fdiv fdiv2 amp_low clk_outp clk_outn
+ ib_tail ib_div1 ib_div2 ib_c2c ib_clk ib_pk
+ vdd_vco vdd_div vdd_buf vdd_pk vss
xvco     tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast vctrl ib_tail
+        vdd_vco vss vco
xdivider tankp tankn rst fdiv fdiv2 ib_div1 ib_div2 ib_c2c vdd_div vss divider
xbuffer  tankp tankn clk_outp clk_outn ib_clk vdd_buf vss cml_buf
xpeak    tankp tankn amp_low ib_pk vdd_pk vss peakdet

* Tank routing to the divider, the buffer and the detector, about 60 um each way.
cw_tankp tankp vss 6f
cw_tankn tankn vss 6f
.ends kisora_osc

* ---- core with split supplies ---------------------------------------------------
.subckt kisora_core ref_a ref_b ref_sel ref_lost lost_clr rst
+ band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast icp0 icp1 icp2 preset
+ cnt_en cnt_clr count0 count1 count2 count3 count4 count5 count6 count7 count8
+ amp_low slip clk_logic clk_outp clk_outn
+ vdd_bias vdd_vco vdd_div vdd_buf vdd_pk vdd_pfd vdd_cp vdd_ref vss

* bias
xbias ib_div1 ib_div2 ib_c2c ib_pk ib_tail ib_cp ib_clk vdd_bias vss bias

* oscillator, dividers, buffer, detector
xosc tankp tankn band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast vctrl
+    rst fdiv fdiv2 amp_low clk_outp clk_outn
+    ib_tail ib_div1 ib_div2 ib_c2c ib_clk ib_pk
+    vdd_vco vdd_div vdd_buf vdd_pk vss kisora_osc

* reference path
xrefmux   ref_a ref_b ref_sel ref_lost rst ref vdd_ref vss refmux
xwatchdog fdiv2 clk_logic lost_clr rst ref_lost vdd_ref vss ref_watchdog
xcounter  fdiv2 cnt_en cnt_clr count0 count1 count2 count3 count4 count5 count6 count7 count8
+         vdd_ref vss band_counter

* The logic clock divider has its reset tied low: the logic needs clk_logic
* running while rst is high to release its own reset synchronously.
xlogicclk ref vss clk_logic clk_logic_b vdd_ref vss static_div2

* detector, pump, filter
xpfd  ref fdiv up upb dn dnb slip vdd_pfd vss pfd
xpump up upb dn dnb icp0 icp1 icp2 preset vctrl ib_cp vdd_cp vss cp
xlpf  vctrl preset vss lpf

* wire loads
cw_ref   ref   vss 8f
cw_fdiv  fdiv  vss 8f
cw_vctrl vctrl vss 10f
.ends kisora_core

* ---- IP ----------------------------------------------------------------------------
.subckt kisora ref_a ref_b ref_sel ref_lost lost_clr rst
+ band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast icp0 icp1 icp2 preset
+ cnt_en cnt_clr count0 count1 count2 count3 count4 count5 count6 count7 count8
+ amp_low slip clk_logic clk_outp clk_outn vdd vss
xcore ref_a ref_b ref_sel ref_lost lost_clr rst
+     band0 band1 band2 band3 tail0 tail1 tail2 tail3 tail_fast icp0 icp1 icp2 preset
+     cnt_en cnt_clr count0 count1 count2 count3 count4 count5 count6 count7 count8
+     amp_low slip clk_logic clk_outp clk_outn
+     vdd vdd vdd vdd vdd vdd vdd vdd vss kisora_core
.ends kisora
