Iglarn DAC plate settling
* refsw alone with clkgen as its driver, the bench's references, and Cs1 and Cs2b as its loads. Each
* ph1 sets every bottom plate to the reference opposite to the one that the next ph2 gives it, and
* the bit alternates, so each plate steps 0.8 V up and down.

* Take the blocks around refsw from their schematics
* refsw's configuration lists refsw alone, so signoff supplies it as its extraction. int1 and int2
* give only their input switches.
.include design/clkgen.spice
.include design/int1.spice
.include design/int2.spice

* Supplies and bench references
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefp refp_source 0 1.3
rrefp refp_source refp 100
crefp refp 0 10p
vrefn refn_source 0 0.5
rrefn refn_source refn 100
crefn refn 0 10p
vtop top 0 0.9

* Drive clock at 256 kHz with 2 ns edges from 1 us, and en, through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n {0.5/256k - 2n} {1/256k})
rclk clk_source clk 1k
ven en_source 0 {vdd}
ren en_source en 1k

* Load the phases with the macro's switch gates and wiring, estimated
cph1 ph1 0 50f
cph1b ph1b 0 150f
cph1d ph1d 0 30f
cph1db ph1db 0 60f
cph2 ph2 0 50f
cph2b ph2b 0 120f
cph2d ph2d 0 30f
cph2db ph2db 0 60f

* Alternate the bit 50 ns after each rise of clk, once ph2d has fallen, as the comparator does
* bit is high in the first ph2, from 2.95 us; the wires from comp carry 10 fF.
vbit bit_source 0 pulse(0 {vdd} 1.05u 1n 1n {1/256k - 1n} {2/256k})
rbit bit_source bit 1k
cbit bit 0 10f
vbitb bitb_source 0 pulse({vdd} 0 1.05u 1n 1n {1/256k - 1n} {2/256k})
rbitb bitb_source bitb 1k
cbitb bitb 0 10f

* Set each plate in ph1 to the reference opposite to its next one, through 1 kOhm and the
* integrators' own sampling switches
vinp inp_source 0 pulse(1.3 0.5 1.05u 1n 1n {1/256k - 1n} {2/256k})
vinn inn_source 0 pulse(0.5 1.3 1.05u 1n 1n {1/256k - 1n} {2/256k})
r1p inp_source in1p 1k
r1n inn_source in1n 1k
r2p inp_source in2p 1k
r2n inn_source in2n 1k
xs1p in1p d1p ph1d ph1db vdda vssa int1_switch
xs1n in1n d1n ph1d ph1db vdda vssa int1_switch
xs2p in2p d2p ph1d ph1db vdda vssa int2_switch
xs2n in2n d2n ph1d ph1db vdda vssa int2_switch

* Load the plates with Cs1, two 0.5 pF units a side, and Cs2b, one 0.25 pF unit, top plates held
xc1p1 top d1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1p2 top d1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1n1 top d1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1n2 top d1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc2p top d2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n top d2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Place the DAC switches and their clock generator
xclock clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdda vssa clkgen
xdut bit bitb ph2d ph2db refp refn d1p d1n d2p d2n vdda vssa refsw

* Tighten reltol: at 1e-3 a node near 1.3 V converges to about 1 mV, more than the 0.8 mV band
.option reltol=1e-4

.control
set num_threads=1
save ph2d d1p d1n d2p d2n xdut.on xdut.on_n xdut.cross xdut.cross_n
* Run four phases 2
* A step limit of 5 ns reads the settling 0.1 to 0.3 ns below a limit of 0.2 ns at ss_cold, in a
* ninth of the time; the step control keeps the plates' fast edges fine on its own.
tran 0.1n 16.7u 0 5n
set wr_vecnames
set wr_singlescale
let on = xdut.on
let on_n = xdut.on_n
let cross = xdut.cross
let cross_n = xdut.cross_n
wrdata refsw.txt ph2d d1p d1n d2p d2n on on_n cross cross_n
.endc
.end
