* Iglarn analog core
* Every analog block and the logic buffers: the hard macro that layout/core.py draws. The sequencer
* (design/seq.spice, RTL beside the core) takes bit and drives rst_in, valid_in and dout_in.
.include ibias.spice
.include clkgen.spice
.include int1.spice
.include int2.spice
.include comp.spice
.include refsw.spice
.include seqbuf.spice

.subckt core vdda vssa vddd vssd inp inn refp refn vcm clk en dout valid bit rst_in valid_in dout_in

* Bias
xbias vdda vssa en ib1 ib2 ibr1 ibr2 ibias

* Clock phases
xclock clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdda vssa clkgen

* Integrators
* Each joins its output to its feedback plates; the summing and CMFB nodes stay inside.
xint1 inp inn d1p d1n v1p v1n v1p v1n s1p s1n c1 vcm ib1 ibr1 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int1
xint2 v1p v1n d2p d2n v2p v2n v2p v2n s2p s2n c2 vcm ib2 ibr2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa int2

* Quantizer and feedback
xcomp v2p v2n phc bit bitb vdda vssa comp
xdac bit bitb ph2d ph2db refp refn d1p d1n d2p d2n vdda vssa refsw

* Buffer the sequencer's outputs on vddd
xrst rst_in rst rstb vddd vssd seqbuf
xvalid valid_in valid valid_inverted vddd vssd seqbuf
xdout dout_in dout dout_inverted vddd vssd seqbuf

.ends core
