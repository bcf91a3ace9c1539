Iglarn cost of a clock cycle
* The density deck's stimulus and saves over its first 40 cycles from en, with ngspice's rusage.
* It times a change to the macro's cycle, outside CI (make cycles).
.include benches/stimulus.spice

* Hold +0.4 V differential
vvcm vcm_source 0 0.9
vinp inp_source 0 1.1
vinn inn_source 0 0.7

* Enable after 2 us
ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})

.control
set num_threads=1
save clk valid dout xdut.phc xdut.v2p xdut.v2n bit xdut.xdac.on xdut.xdac.on_n xdut.xdac.cross xdut.xdac.cross_n
* Run 40 cycles from en
tran 100n 158.25u 0 200n
rusage all
.endc
.end
