Iglarn first-integrator step of 0.4 V differential
* Full scale against the opposite reference: the largest step int1 makes, with the largest ph2 kick.

* Take the blocks around int1 from their schematics
* Where a configuration lists them as cells, signoff replaces these with its own copies; the drawn
* int1's configuration lists int1 alone, so its row is judged on int1's extraction only.
.include design/ibias.spice
.include design/clkgen.spice
.include design/int2.spice
.include design/comp.spice
.include design/refsw.spice

* Supplies and bench references
vdda vdda 0 {vdd}
vssa vssa 0 0
vcm vcm_source 0 0.9
rvcm vcm_source vcm 100
cvcm vcm 0 10p
vrefp refp_source 0 1.3
rrefp refp_source refp 100
crefp refp 0 10p
vrefn refn_source 0 0.5
rrefn refn_source refn 100
crefn refn 0 10p

* Hold +0.8 V differential and bit 0
vinp inp_source 0 1.3
rinp inp_source inp 1k
vinn inn_source 0 0.5
rinn inn_source inn 1k
vbit bit 0 0
vbitb bitb 0 {vdd}

* Clock, enable, and release on the fifth rising edge
vclk clk 0 pulse(0 {vdd} 0 2n 2n {0.5/256k - 2n} {1/256k})
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} 19.53125u {vdd} 19.53325u 0)
vrstb rstb 0 pwl(0 0 19.53125u 0 19.53325u {vdd})

* Place blocks with their real loads
xbias vdda vssa en ib1 ib2 ibr1 ibr2 ibias
xclock clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdda vssa clkgen
xint1 inp inn d1p d1n o1p o1n o1p o1n s1p s1n c1 vcm ib1 ibr1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int1
xint2 o1p o1n d2p d2n o2p o2n o2p o2n s2p s2n c2 vcm ib2 ibr2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int2
xcomp o2p o2n phc qbit qbitb vdda vssa comp
xdac bit bitb ph2d ph2db refp refn d1p d1n d2p d2n vdda vssa refsw

.control
set num_threads=1
save o1p o1n ph2 rst
tran 1n 24u 0 5n
set wr_vecnames
set wr_singlescale
wrdata step.txt o1p o1n ph2 rst
.endc
.end
