Iglarn rst buffer into the reset switches of both integrators
* seqbuf alone as the rst copy, driven as the sequencer's bridge drives it, with the gates that rst
* and rstb reach in int1 and int2 as its load. The core's wire from the buffer to the integrators is
* not in this load.

* Take the reset switches from the integrators' files
* seqbuf's configuration lists seqbuf alone, so signoff supplies it as its extraction.
.include design/int1.spice
.include design/int2.spice

* Supplies: the logic rail for the buffer, the analog rail for the switches
vddd vddd 0 {vddd}
vssd vssd 0 0
vdda vdda 0 {vdd}
vssa vssa 0 0
ven en 0 {vdd}

* Drive the input as the bridge does: 1 ns edges from the rails, high from 5 to 25 ns
vin in 0 pulse(0 {vddd} 5n 1n 1n 19n 100n)

* Place the buffer
xdut in rst rstb vddd vssd seqbuf

* Load with int1's and int2's reset switches, placed from their files
* Both sides of each switch sit at the outputs' common mode while the integrators reset.
vcm cm 0 0.9
xsrp1 cm cm rst rstb vdda vssa int1_switch
xsrn1 cm cm rst rstb vdda vssa int1_switch
xsrp2 cm cm rst rstb vdda vssa int2_switch
xsrn2 cm cm rst rstb vdda vssa int2_switch

* Load with the preset logic's rst inputs, copied from int1 and int2
* No subcircuit holds them there: the lines are xmna1, xmna2, xmnp1 and xmnp2 of each, with en high.
xmna1_1 presetb1 rst na1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmna2_1 na1 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnp1_1 presetb1 rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnp2_1 presetb1 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmna1_2 presetb2 rst na2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmna2_2 na2 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnp1_2 presetb2 rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnp2_2 presetb2 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save in rst rstb vddd
* Run one rising and one falling edge
tran 10p 45n
set wr_vecnames
set wr_singlescale
wrdata seqbuf.txt in rst rstb vddd
.endc
.end
