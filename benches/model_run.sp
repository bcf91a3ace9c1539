Iglarn transistor run for the model's ones density
.include benches/stimulus.spice

* Hold +0.4 V differential
vvcm vcm_source 0 0.9
vinp inp_source 0 1.1
vinn inn_source 0 0.7

* Enable after 2 us
ven en 0 pwl(0 0 2u 0 2.002u {vdd})

.control
set num_threads=1
save clk valid dout xdut.rst xdut.ph2
* Run 231 cycles: valid rises about 29 cycles after en, and the window is the next 200
tran 100n 904u 0 200n
let rst = xdut.rst
let ph2 = xdut.ph2
set wr_vecnames
set wr_singlescale
wrdata model_run.txt clk valid dout rst ph2
.endc
.end
