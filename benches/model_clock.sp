Iglarn clock phases for the model
* The model bench writes the corner's header and the clkgen cell ahead of this deck.

* Supplies, clock and enable through the drivers' resistance
vdda vdda 0 {vdd}
vssa vssa 0 0
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n {0.5/256k - 2n} {1/256k})
rclk clk_source clk 1k
ven en_source 0 {vdd}
ren en_source en 1k

* Place the clock generator, each phase on about the macro's switch gates
xclock clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdda vssa clkgen
cph1 ph1 0 100f
cph1b ph1b 0 100f
cph1d ph1d 0 100f
cph1db ph1db 0 100f
cph2 ph2 0 100f
cph2b ph2b 0 100f
cph2d ph2d 0 100f
cph2db ph2db 0 100f
cphc phc 0 20f

.control
set num_threads=1
save ph2
tran 1n 16u 0 1n
set wr_vecnames
set wr_singlescale
wrdata model_clock.txt ph2
.endc
.end
