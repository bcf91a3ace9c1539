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
vbit bit_source 0 0
rbit bit_source bit 1k
vbitb bitb_source 0 {vdd}
rbitb bitb_source bitb 1k

* Clock at 256 kHz, release on the fifth rising edge, and hold the first phase 2 for 9.9 us
* The settling figure is judged against the value that the output settles to, which the held phase
* gives; against the end of a 1.93 us phase, a tail still moving would shrink its own error.
vclk clk_source 0 pwl(0 0 0.002000u {vdd} 1.953125u {vdd} 1.955125u 0 3.906250u 0
+ 3.908250u {vdd} 5.859375u {vdd} 5.861375u 0 7.812500u 0 7.814500u {vdd} 9.765625u {vdd}
+ 9.767625u 0 11.718750u 0 11.720750u {vdd} 13.671875u {vdd} 13.673875u 0 15.625000u 0
+ 15.627000u {vdd} 17.578125u {vdd} 17.580125u 0 19.531250u 0 19.533250u {vdd} 21.484375u {vdd}
+ 21.486375u 0 31.384375u 0 31.386375u {vdd})
rclk clk_source clk 1k
ven en_source 0 {vdd}
ren en_source en 1k
vrst rst_source 0 pwl(0 {vdd} 19.53125u {vdd} 19.53325u 0)
rrst rst_source rst 1k
vrstb rstb_source 0 pwl(0 0 19.53125u 0 19.53325u {vdd})
rrstb rstb_source rstb 1k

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
tran 1n 32u 0 5n
set wr_vecnames
set wr_singlescale
wrdata step.txt o1p o1n ph2 rst
.endc
.end
