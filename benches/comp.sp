Iglarn comparator deciding 1 mV of alternating sign
* comp alone with its clock generator, the held int2 outputs as its source, and refsw and the
* sequencer's bridge as its loads. The input changes sign every cycle, so each decision must
* change the held bit.

* Take the blocks around comp from their schematics
* comp's configuration lists comp alone, so signoff supplies it as its extraction.
.include design/clkgen.spice
.include design/refsw.spice

* Hold trtol at the 1 that XSPICE sets in the macro's records, and tighten reltol for 1 mV
* The deck has no XSPICE element, and ngspice's default trtol of 7 lets one step span a decision.
* At reltol 1e-3 a node near 0.9 V converges to about 1 mV, the size of the input: two schematic
* runs at ss_cold that differed only in their saved vectors each decided one bit wrongly.
.option trtol=1 reltol=1e-4

* Supplies and bench references
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefp refp_source 0 1.3
rrefp refp_source refp 100
crefp refp 0 10p
vrefn refn_source 0 0.5
rrefn refn_source refn 100
crefn refn 0 10p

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

* Hold v2 at +1 mV, then -1 mV, changing 0.5 us into each phase 2
* ota2's output in hold: about 30 kOhm and 0.5 pF a side
vv2p v2p_source 0 pulse(0.9005 0.8995 3.453125u 10n 10n {1/256k - 10n} {2/256k})
rv2p v2p_source v2p 30k
cv2p v2p 0 0.5p
vv2n v2n_source 0 pulse(0.8995 0.9005 3.453125u 10n 10n {1/256k - 10n} {2/256k})
rv2n v2n_source v2n 30k
cv2n v2n 0 0.5p

* Place comp with its clock, the DAC switches and their capacitors, and the bridge
xclock clk en ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdda vssa clkgen
xdut v2p v2n phc bit bitb vdda vssa comp
xdac bit bitb ph2d ph2db refp refn d1p d1n d2p d2n vdda vssa refsw
cd1p d1p 0 1p
cd1n d1n 0 1p
cd2p d2p 0 0.25p
cd2n d2n 0 0.25p
cbridge bit 0 5f

.control
set num_threads=1
save phc bit bitb v2p v2n vdda ph1 ph2d
* Run eight decisions, the last held 1 us
tran 1n 29.6u 0 5n
set wr_vecnames
set wr_singlescale
wrdata comp.txt phc bit bitb v2p v2n vdda ph1 ph2d
.endc
.end
