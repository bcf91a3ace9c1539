* First integrator

.subckt ota1 sp sn op on xp xn c1 ib ibr ra en enb vdda vssa

* Set bias diode, tail and sinks
* Units are W 1 / L 2 at 0.4 uA, so every current is a count of them.
xmb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode, one unit at 0.4 uA
xmt1 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail 2.4 uA, six units: gm1 keeps GBW with Cc 1.5 pF
xmt2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7p1 op c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink 2.4 uA, six units: the ph2 kick slews back through it; the CMFB moves c1 about vbias
xm7p2 op c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7p3 op c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7p4 op c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7p5 op c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7p6 op c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7n1 on c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7n2 on c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7n3 on c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7n4 on c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7n5 on c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7n6 on c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Set input pair
* sp drives xn, so op falls when sp rises and the integrator's feedback is negative.
* Four units a side form two ABBA quads in the layout.
xm1p1 xn sp tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 23 at 1.2 uA; 12 um2 a side for flicker; lvt keeps the tail above 0.1 V at ss_cold
xm1p2 xn sp tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1p3 xn sp tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1p4 xn sp tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1n1 xp sn tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1n2 xp sn tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1n3 xp sn tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1n4 xp sn tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Set first-stage loads
* Diodes hold the common mode at V_A; the cross pair at 0.86 of the diode lifts the differential gain.
* Three units a side at the first cut's density, so V_A stays put as the current rises.
xm3p1 xp xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.32 as=0.32 pd=2.82 ps=2.82 $ diode
xm3p2 xp xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.32 as=0.32 pd=2.82 ps=2.82
xm3p3 xp xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.32 as=0.32 pd=2.82 ps=2.82
xm3n1 xn xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.32 as=0.32 pd=2.82 ps=2.82
xm3n2 xn xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.32 as=0.32 pd=2.82 ps=2.82
xm3n3 xn xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.12 l=1 ad=0.32 as=0.32 pd=2.82 ps=2.82
xm4p1 xp xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.28 as=0.28 pd=2.5 ps=2.5 $ cross pair
xm4p2 xp xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.28 as=0.28 pd=2.5 ps=2.5
xm4p3 xp xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.28 as=0.28 pd=2.5 ps=2.5
xm4n1 xn xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.28 as=0.28 pd=2.5 ps=2.5
xm4n2 xn xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.28 as=0.28 pd=2.5 ps=2.5
xm4n3 xn xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.96 l=1 ad=0.28 as=0.28 pd=2.5 ps=2.5

* Set second stage
* Units are W 1.42 / L 1 at 0.25 uA, equal to the replica's M11, so ra tracks V_A.
xm6p1 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42 $ 10 units of 0.25 uA: 5 x the loads' density, 2.5 uA
xm6p2 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6p3 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6p4 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6p5 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6p6 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6p7 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6p8 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6p9 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6p10 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n1 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n2 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n3 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n4 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n5 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n6 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n7 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n8 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n9 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42
xm6n10 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42

* Set nulling resistors and Miller capacitors
* M8 runs in triode at zero drain current; its well is the replica's V_A node.
xm8p xp ibr zp ra sky130_fd_pr__pfet_01v8_lvt w=14.6 l=1 ad=4.23 as=4.23 pd=29.78 ps=29.78 $ Rz = (Cc + CL)/(gm6 Cc), CL about 1 pF in both phases
xm8n xn ibr zn ra sky130_fd_pr__pfet_01v8_lvt w=14.6 l=1 ad=4.23 as=4.23 pd=29.78 ps=29.78
* Cc is three 0.5 pF units a side; folded thermal noise falls as 1/Cc.
xccp1 zp op sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cc 1.5 pF, GBW 3.5 MHz with gm1 33 uS
xccp2 zp op sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccp3 zp op sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn1 zn on sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn2 zn on sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn3 zn on sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Set replica
* M11 sits at M6's current density, so ra equals V_A; M10 sets V_SG8.
xm11 ra ra vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.42 l=1 ad=0.41 as=0.41 pd=3.42 ps=3.42 $ one M6 unit at I10 = 0.25 uA
xm10 ibr ibr ra ra sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moderate inversion keeps ibr above 0.15 V at ss_cold

* Clamp in power-down
xmcp xp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ M6 off
xmcn xn en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcb ib enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail off
xmdp c1 enb op vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sinks take what M6 leaks
xmdn c1 enb on vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcr ra en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica well to the rail
xmczp zp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Miller nodes, off M8's path
xmczn zn en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ota1

.subckt int1_switch a b on off vdda vssa
* Transmission gate; lvt on both sides so that mid-rail passes at 1.7 V and -40 C
xmn a on b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp a off b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends int1_switch

.subckt int1 inp inn d1p d1n o1p o1n f1p f1n s1p s1n c1 vcm ib ibr ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ rst rstb en vdda vssa

* Make enable and preset logic
* The CMFB preset acts only while en is high, so a powered-down macro draws nothing from vcm.
xmei enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmej enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmna1 presetb rst na vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmna2 na en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnp1 presetb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnp2 presetb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpi preset presetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpj preset presetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Place amplifier
xota s1p s1n o1p o1n xp xn c1 ib ibr ra en enb vdda vssa ota1

* Sample input on bottom plates
xsip inp d1p ph1d ph1db vdda vssa int1_switch
xsin inn d1n ph1d ph1db vdda vssa int1_switch
* Cs1 is two 0.5 pF units a side, the unit of Cc, in the common-centroid array of the layout.
xcsp1 tp d1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs1 1 pF: kT/C sets the noise floor
xcsp2 tp d1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn1 tn d1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn2 tn d1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstp tp vcm ph1 ph1b vdda vssa int1_switch
xstn tn vcm ph1 ph1b vdda vssa int1_switch

* Integrate onto Ci1
xsgp tp s1p ph2 ph2b vdda vssa int1_switch
xsgn tn s1n ph2 ph2b vdda vssa int1_switch
* Ci1 is eight 0.5 pF units a side in the same array.
xcip1 s1p f1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 4 pF: a1 = b1 = 0.25
xcip2 s1p f1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip3 s1p f1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip4 s1p f1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip5 s1p f1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip6 s1p f1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip7 s1p f1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip8 s1p f1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin1 s1n f1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin2 s1n f1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin3 s1n f1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin4 s1n f1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin5 s1n f1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin6 s1n f1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin7 s1n f1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin8 s1n f1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Equalise load between phases
* Holding in ph1, ota1 drives less than in ph2; this cap puts the output pole where Rz was set.
xsep o1p eqp ph1 ph1b vdda vssa int1_switch
xsen o1n eqn ph1 ph1b vdda vssa int1_switch
xcep eqp vssa sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF, CL2 - CL1 from the loopgain bench
xcen eqn vssa sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Reset Ci1
xsrp s1p o1p rst rstb vdda vssa int1_switch
xsrn s1n o1n rst rstb vdda vssa int1_switch

* Sense output common mode
xcmp o1p c1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Ccm 100 fF
xcmn o1n c1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcwp wtp wbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ switched 53 fF, a few cycles to converge
xcwn wtn wbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xw1p wtp vcm ph1 ph1b vdda vssa int1_switch
xw1n wtn vcm ph1 ph1b vdda vssa int1_switch
xw2p wbp ib ph1 ph1b vdda vssa int1_switch
xw2n wbn ib ph1 ph1b vdda vssa int1_switch
xw3p wtp o1p ph2 ph2b vdda vssa int1_switch
xw3n wtn o1n ph2 ph2b vdda vssa int1_switch
xw4p wbp c1 ph2 ph2b vdda vssa int1_switch
xw4n wbn c1 ph2 ph2b vdda vssa int1_switch

* Preset CMFB caps during reset
xpop o1p vcm preset presetb vdda vssa int1_switch
xpon o1n vcm preset presetb vdda vssa int1_switch
xpc c1 ib preset presetb vdda vssa int1_switch

.ends int1
