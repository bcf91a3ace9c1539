* Iglarn bias reference, in the units that layout/ibias.py draws
.subckt ibias vdda vssa en ib1 ib2 ibr1 ibr2

* Invert enable
xmenp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenn enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Mirror the core, 5 + 5 PMOS units of 0.1 uA
* Every PMOS unit is W 1.2 / L 8, gm/ID 12 at tt; L 8 keeps gds/ID near 0.01 /V.
xmmirror1 vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmmirror2 vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmmirror3 vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmmirror4 vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmmirror5 vn vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmload1 vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmload2 vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmload3 vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmload4 vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmload5 vp vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Set the core NMOS diode, 2 units of 0.25 uA
* Every NMOS unit is a W 5 / L 4 bottom device in triode under a W 20 / L 1 top device,
* 16 times its W/L. The stack divides the top device's drain sensitivity by 17, so an
* output holds within 2.3% from 0.15 V to 1.2 V. One L 8 device (gds/ID 0.11 /V in weak
* inversion) would move about 11%.
xmdiode_bottom1 diode_tap vn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdiode_top1 vn vn diode_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmdiode_bottom2 diode_tap vn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdiode_top2 vn vn diode_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Set the core NMOS over the resistor, 16 units (K = 8)
xmsource_bottom1 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top1 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom2 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top2 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom3 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top3 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom4 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top4 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom5 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top5 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom6 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top6 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom7 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top7 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom8 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top8 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom9 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top9 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom10 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top10 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom11 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top11 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom12 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top12 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom13 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top13 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom14 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top14 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom15 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top15 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsource_bottom16 source_tap vn ns vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsource_top16 vp vn source_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Set the core resistor, 8 segments
* Segment length trimmed in simulation to 0.5 uA a branch at tt (the tables give 14.8).
* Magic extracts each as res_high_po_0p35 with its l, which the kit defines as this device at W 0.35.
xr1 ns r1 vssa sky130_fd_pr__res_high_po w=0.35 l=17
xr2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.35 l=17
xr3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.35 l=17
xr4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.35 l=17
xr5 r4 r5 vssa sky130_fd_pr__res_high_po w=0.35 l=17
xr6 r5 r6 vssa sky130_fd_pr__res_high_po w=0.35 l=17
xr7 r6 r7 vssa sky130_fd_pr__res_high_po w=0.35 l=17
xr8 r7 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=17

* Source ib1, 4 PMOS units
xmib1_1 ib1 vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmib1_2 ib1 vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmib1_3 ib1 vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmib1_4 ib1 vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Source ib2, 3 PMOS units
xmib2_1 ib2 vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmib2_2 ib2 vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmib2_3 ib2 vp vdda vdda sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Sink ibr1 and ibr2, 1 NMOS unit each
xmibr1_bottom ibr1_tap vn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmibr1_top ibr1 vn ibr1_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmibr2_bottom ibr2_tap vn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmibr2_top ibr2 vn ibr2_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Start the core: compare one NMOS unit with a fixed pull-up
* kick stays high, and xmkick pulls the PMOS gates down, while the sense unit sinks
* less than the pull-up, below 0.3 to 0.45 of the final core current over the corners.
* The pull-up and the core current scale alike, so the threshold moves little.
xmsense_bottom sense_tap vn vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsense_top kick vn sense_tap vssa sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpull1 pull1 enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 13 in series, 0.1 uA at tt
xmpull2 pull2 enb pull1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull3 pull3 enb pull2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull4 pull4 enb pull3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull5 pull5 enb pull4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull6 pull6 enb pull5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull7 pull7 enb pull6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull8 pull8 enb pull7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull9 pull9 enb pull8 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull10 pull10 enb pull9 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull11 pull11 enb pull10 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull12 pull12 enb pull11 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpull13 kick enb pull12 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkick vp kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 4 limits the kick to about 13 uA

* Clamp in power-down
xmclampkick kick enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclampp vp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ every PMOS gate to vdda
xmclampn vn enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ every NMOS gate to vssa

.ends ibias
