* Second integrator

.subckt ota2 sp sn op on xp xn c2 ib ibr ra en enb vdda vssa

* Set bias diode, tail and sinks
* Units are W 1 / L 2 at 0.3 uA, so every current is a count of them.
xmb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode, one unit at 0.3 uA
xmt1 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail 0.6 uA, two units
xmt2 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7p1 op c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.07 l=2 ad=0.31 as=0.31 pd=2.72 ps=2.72 $ sink 0.64 uA, two units 7% wider than the diode to match M6; the CMFB moves c2 about vbias
xm7p2 op c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.07 l=2 ad=0.31 as=0.31 pd=2.72 ps=2.72
xm7n1 on c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.07 l=2 ad=0.31 as=0.31 pd=2.72 ps=2.72
xm7n2 on c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.07 l=2 ad=0.31 as=0.31 pd=2.72 ps=2.72

* Set input pair
* sp drives xn, so op falls when sp rises and the integrator's feedback is negative.
xm1p xn sp tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 23 at 0.3 uA
xm1n xp sn tail vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Set first-stage loads
* Diodes hold the common mode at V_A; the cross pair at 0.86 of the diode lifts the differential gain.
xm3p xp xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34 $ diode, one M6 unit wide
xm3n xn xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34
xm4p xp xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.19 l=1 ad=0.35 as=0.35 pd=2.96 ps=2.96 $ cross pair
xm4n xn xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.19 l=1 ad=0.35 as=0.35 pd=2.96 ps=2.96

* Set second stage
* Units are W 1.38 / L 1, as wide as the diode, so the narrow-width shift of Vt tracks at every corner.
xm6p1 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34 $ 4 units at the loads' density, 0.64 uA, gm/ID 15
xm6p2 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34
xm6p3 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34
xm6p4 op xp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34
xm6n1 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34
xm6n2 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34
xm6n3 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34
xm6n4 on xn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34

* Set nulling resistors and Miller capacitors
* M8 runs in triode at zero drain current; its well is the replica's V_A node.
xm8p xp ibr zp ra sky130_fd_pr__pfet_01v8_lvt w=1.24 l=1 ad=0.36 as=0.36 pd=3.06 ps=3.06 $ Rz = (Cc + CL)/(gm6 Cc), CL about 0.55 pF in both phases
xm8n xn ibr zn ra sky130_fd_pr__pfet_01v8_lvt w=1.24 l=1 ad=0.36 as=0.36 pd=3.06 ps=3.06
xccp zp op sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08 $ Cc 0.35 pF, GBW 3 MHz with gm1 6.9 uS
xccn zn on sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08

* Set replica
* M11 sits at M6's current density, so ra equals V_A; M10 sets V_SG8.
xm11 ra ra vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.38 l=1 ad=0.4 as=0.4 pd=3.34 ps=3.34 $ one M6 unit; 0.25 uA against its 0.16 uA is a fixed offset from V_A, which tracks
xm10 ibr ibr ra ra sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in ota1

* Clamp in power-down
xmcp xp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ M6 off
xmcn xn en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcb ib enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail off
xmdp c2 enb op vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sinks take what M6 leaks
xmdn c2 enb on vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcr ra en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica well to the rail
xmczp zp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Miller nodes, off M8's path
xmczn zn en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota2

.subckt int2_switch a b on off vdda vssa
* Transmission gate; lvt on both sides so that mid-rail passes at 1.7 V and -40 C
xmn a on b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp a off b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends int2_switch

.subckt int2 o1p o1n d2p d2n o2p o2n f2p f2n s2p s2n c2 vcm ib ibr ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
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
xota s2p s2n o2p o2n xp xn c2 ib ibr ra en enb vdda vssa ota2

* Sample first integrator on Cs2a
xsap o1p dap ph1d ph1db vdda vssa int2_switch
xsan o1n dan ph1d ph1db vdda vssa int2_switch
xsbp dap vcm ph2d ph2db vdda vssa int2_switch
xsbn dan vcm ph2d ph2db vdda vssa int2_switch
* Cs2a, Cs2b and Ci2 are 0.25 pF units of one array in the layout, Cs2a and Ci2 in common centroid.
xcap1 tp dap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cs2a 0.5 pF, two units: a2 = 0.5
xcap2 tp dap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcan1 tn dan sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcan2 tn dan sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Sample vcm on Cs2b
* refsw drives d2p and d2n in ph2.
xsvp d2p vcm ph1d ph1db vdda vssa int2_switch
xsvn d2n vcm ph1d ph1db vdda vssa int2_switch
xcbp tp d2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cs2b 0.25 pF, one unit: b2 = 0.25
xcbn tn d2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Switch shared top plates
xstp tp vcm ph1 ph1b vdda vssa int2_switch
xstn tn vcm ph1 ph1b vdda vssa int2_switch
xsgp tp s2p ph2 ph2b vdda vssa int2_switch
xsgn tn s2n ph2 ph2b vdda vssa int2_switch

* Integrate onto Ci2
xcip1 s2p f2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Ci2 1 pF, four units
xcip2 s2p f2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip3 s2p f2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcip4 s2p f2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin1 s2n f2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 s2n f2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 s2n f2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 s2n f2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Equalise load between phases
* Holding in ph1, ota2 drives only the comparator; this cap puts the output pole where Rz was set.
xsep o2p eqp ph1 ph1b vdda vssa int2_switch
xsen o2n eqn ph1 ph1b vdda vssa int2_switch
xcep eqp vssa sky130_fd_pr__cap_mim_m3_1 w=14.99 l=14.99 $ 0.45 pF, CL2 - CL1
xcen eqn vssa sky130_fd_pr__cap_mim_m3_1 w=14.99 l=14.99

* Reset Ci2
xsrp s2p o2p rst rstb vdda vssa int2_switch
xsrn s2n o2n rst rstb vdda vssa int2_switch

* Sense output common mode
xcmp o2p c2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ Ccm 53 fF
xcmn o2n c2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcwp wtp wbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ switched 53 fF: switch charge on 25 fF held the output CM 33 mV high at ff_hot
xcwn wtn wbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xw1p wtp vcm ph1 ph1b vdda vssa int2_switch
xw1n wtn vcm ph1 ph1b vdda vssa int2_switch
xw2p wbp ib ph1 ph1b vdda vssa int2_switch
xw2n wbn ib ph1 ph1b vdda vssa int2_switch
xw3p wtp o2p ph2 ph2b vdda vssa int2_switch
xw3n wtn o2n ph2 ph2b vdda vssa int2_switch
xw4p wbp c2 ph2 ph2b vdda vssa int2_switch
xw4n wbn c2 ph2 ph2b vdda vssa int2_switch

* Preset CMFB caps during reset
xpop o2p vcm preset presetb vdda vssa int2_switch
xpon o2n vcm preset presetb vdda vssa int2_switch
xpc c2 ib preset presetb vdda vssa int2_switch
.ends int2
