Iglarn clock generator on its loads
* clkgen alone, clocked at 256 kHz for three cycles and then powered down in the middle of ph2, with
* the clock running on. Each phase carries the switch gates that the macro hangs on it, as a
* capacitor: sizing/clkgen_loads.sp places int1, int2, refsw and comp from their schematic files
* with ibias, drives their phases from ideal sources, and reads each edge's charge over the rail.
* Each capacitor is the largest rising or falling figure of the four corners, rounded up. The
* core's wiring between the blocks is not in them.

* Hold trtol at the 1 that XSPICE sets in the macro's records
.option trtol=1

* Supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* Drive clock at 256 kHz with 2 ns edges from 1 us, and en, through 1 kOhm
* en falls 15.5 us in, in the middle of the fourth ph2, so ph1 must still wait for ph2d.
vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n {0.5/256k - 2n} {1/256k})
rclk clk_source clk 1k
ven en_source 0 pwl(0 {vdd} 15.5u {vdd} 15.502u 0)
ren en_source en 1k

* Load the phases with the measured switch gates
cph1 ph1 vssa 17f
cph1b ph1b vssa 42f
cph1d ph1d vssa 6f
cph1db ph1db vssa 19f
cph2 ph2 vssa 13f
cph2b ph2b vssa 30f
cph2d ph2d vssa 2f
cph2db ph2db vssa 18f
cphc phc vssa 8f

xdut clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdda vssa clkgen

.control
set num_threads=1
save clk en vdda ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc
* Run three cycles, the fourth into power-down and one more clock cycle
tran 0.5n 21.5u 0 2n
set wr_vecnames
set wr_singlescale
wrdata clkgen.txt clk en vdda ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc
.endc
.end
