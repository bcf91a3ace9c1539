* Macro stimulus
* Every bench that runs the whole macro includes this; the input, vcm and en sources are the bench's own.
* The core is xdut itself, with the sequencer beside it, so a probe such as xdut.xdac.on reaches its
* net both with the leaves extracted and in the core's flat extraction.
.include design/iglarn.spice

* Keep reltol at 1e-3 and trtol at the 1 that XSPICE sets
* Looser steps break the sine record: reltol 3e-3 gave 37.9 dB, with the comparator's SR latch
* flipping at a clock edge, and set xtrtol=7 gave 43.8 dB, against 88.5 dB here.
.option klu

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vssd vssd 0 0

* Drive references through the bench's source impedance
vrefp refp_source 0 1.3
rrefp refp_source refp 100
crefp refp 0 10p
vrefn refn_source 0 0.5
rrefn refn_source refn 100
crefn refn 0 10p
rvcm vcm_source vcm 100
cvcm vcm 0 10p

* Drive clock at 256 kHz with 2 ns edges, and en, through the driver's resistance
* The bench's own en_source source sets en's timing.
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n {0.5/256k - 2n} {1/256k})
rclk clk_source clk 1k
ren en_source en 1k

* Feed input through 1 kOhm
rinp inp_source inp 1k
rinn inn_source inn 1k

* Place the core and the sequencer
xdut vdda vssa vddd vssd inp inn refp refn vcm clk en dout valid bit rst_in valid_in dout_in core
xseq clk en bit rst_in valid_in dout_in seq
