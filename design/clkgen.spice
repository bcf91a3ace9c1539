* Two-phase clock generator
.subckt clkgen clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdda vssa

* Every PFET is at least 0.5 um long: the 0.15 um pfet_01v8 leaks about 1.7 nA/um at ff_hot.
* In power-down ph1 and ph1d are high and ph2, ph2d and phc low. Each phase and its delayed phase rise from the same gate, so
* they switch together; five long devices set the delays, with no chain of inverters behind them.
* In simulation every separate edge costs time points, so the outputs switch in three groups a clock
* edge: the old phase falls, its delayed phase falls, the new phase rises. On the clock's rising edge
* the comparator's pulse adds a fourth, 4 ns after ph2d falls.
* One instance is one drawn transistor, as layout/clkgen.py draws it.

* Invert en
xm1 enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Start phase 1, start1b = nand(free1, or(clk, enb))
* ph1 and ph1d stay high in power-down, so every switch to vcm that they drive holds its node at vcm.
* free1 keeps the break-before-make when en falls during ph2.
xm3 start1b free1 stack1a vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 stack1a clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 stack1a enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 start1b free1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm7 stack1p enb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, twice the width
xm8 start1b clk stack1p vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Start phase 2, start2 = nor(clk, enb, busy1)
* The enb device sits next to vdda, so with en low the clk device only toggles isolated nodes.
xm9 start2 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 start2 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 start2 busy1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 stack2a enb vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm13 stack2b busy1 stack2a vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm14 start2 clk stack2b vdda sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Drive ph1 and ph1b: 4/0.5 PFETs for 1.9 ns edges into 100 fF at ss_cold
xm15 ph1 start1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm16 ph1 start1b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 ph1b ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm18 ph1b ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Delay the fall of ph1d: 0.42/2 PFET pulls late1b up, 4 ns at tt
xm19 late1b ph1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm20 late1b ph1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive ph1d = nand(start1b, late1b), rising with ph1, and ph1db
xm21 ph1d start1b stack1d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm22 stack1d late1b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm23 ph1d start1b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm24 ph1d late1b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm25 ph1db ph1d vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm26 ph1db ph1d vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold phase 2 off until ph1d has fallen: 0.42/8 NFET pulls busy1 down into a 60 fF MIM
xm27 busy1 ph1db vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm28 busy1 ph1db vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 busy1 vssa sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* Drive ph2b and ph2
xm29 ph2b start2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm30 ph2b start2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm31 ph2 ph2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm32 ph2 ph2b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Delay the fall of ph2d: 0.42/4 NFET pulls late2 down, 4 ns at tt
xm33 late2 ph2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm34 late2 ph2b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive ph2db = nor(start2, late2), falling with ph2b, and ph2d
xm35 ph2db start2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm36 ph2db late2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Each 10/0.5 PFET of the stack is two 5 um units, so the PFET row stays 5 um tall
xm37a stack2d late2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series pair, 10 um for ph2db's 2 ns rise
xm37b stack2d late2 vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm38a ph2db start2 stack2d vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm38b ph2db start2 stack2d vdda sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm39 ph2d ph2db vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm40 ph2d ph2db vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold phase 1 off until ph2d has fallen: 0.42/8 PFET pulls free1 up into a 12.5 fF MIM
xm41 free1 ph2d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm42 free1 ph2d vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2 free1 vssa sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Delay the rise of phc_end after ph2d falls: 0.42/4 PFET, about 7 ns at tt
xm43 phc_end ph2d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm44 phc_end ph2d vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pulse phc = nor(ph2d, phc_end) from the fall of ph2d for the delay above
* The comparator decides once every DAC switch is open, so a new bit never reaches a closed switch
* and the references take no signal-dependent charge; v2 has held since ph2 fell, and ph1 rises 11
* to 29 ns later. Keep the pulse short: a StrongARM left latched through the quiet time before ph1,
* where the simulator takes long steps, flipped its latch and the bit in 8 of 61 cycles.
xm45 phc ph2d vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm46 phc phc_end vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm47 stackc phc_end vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm48 phc ph2d stackc vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends clkgen
