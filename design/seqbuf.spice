* Sequencer output buffer
.subckt seqbuf in out outb vddd vssd

* First inverter, drives outb and about 100 fF of switch gates: 1.8 ns edges or less at every corner
* PFETs are 0.35 um long: at 0.15 um each leaked 48 nA at ff_hot, 85 C, while it sat off in power-down.
xm1 outb in vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest: edges into 100 fF within 1.5 ns at ss_cold
xm2 outb in vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.35: 1.4 ns rise into 100 fF at ss_cold, 1.7 ns at 1/0.15

* Second inverter, drives out, sized as the first
* The layout reads these four devices; each is one single-finger unit.
xm3 out outb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 out outb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends seqbuf
