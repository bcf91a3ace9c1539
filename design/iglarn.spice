* Iglarn modulator top
* The analog core, drawn as one hard macro, and the co-simulated sequencer that the chip places beside it.
.include core.spice
.include seq.spice

.subckt iglarn vdda vssa vddd vssd inp inn refp refn vcm clk en dout valid

* Analog core
xcore vdda vssa vddd vssd inp inn refp refn vcm clk en dout valid bit rst_in valid_in dout_in core

* Sequencer
xseq clk en bit rst_in valid_in dout_in seq

.ends iglarn
