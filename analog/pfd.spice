* tristate phase-frequency detector with force gates and a wide-pulse flag
.subckt pfd ref fb en force_up force_dn up dn wide vdd vss

* input buffers, equal loads on ref and fb
XBR1 refc ref vdd vss sg13g2_buf_2
XBF1 fbc fb vdd vss sg13g2_buf_2
XBR2 refl ref vdd vss sg13g2_buf_1
XBF2 fbl fb vdd vss sg13g2_buf_1
XCFL fbl vss cparasitic c=5f

* detector flip-flops
XFU qu qub refc vdd rstb vdd vss sg13g2_dfrbp_1
XFD qd qdb fbc vdd rstb vdd vss sg13g2_dfrbp_1

* reset path
* The delay cell stretches the reset pulse so both flip-flops clear fully at every corner.
XRN both qu qd vdd vss sg13g2_nand2_1
XRD bothd both vdd vss sg13g2_dlygate4sd1_1
XRE rstb bothd en vdd vss sg13g2_and2_1
XCR rstb vss cparasitic c=2f

* outputs, forced high by the logic
XOU up qu force_up vdd vss sg13g2_or2_2
XOD dn qd force_dn vdd vss sg13g2_or2_2
XCU up vss cparasitic c=5f
XCD dn vss cparasitic c=5f

* non-overlapping part of up or dn longer than about 0.5 ns
XWU uonly qu qdb vdd vss sg13g2_and2_1
XWD donly qd qub vdd vss sg13g2_and2_1
XWU1 uonly1 uonly vdd vss sg13g2_dlygate4sd3_1
XWU2 uonly2 uonly1 vdd vss sg13g2_dlygate4sd1_1
XWD1 donly1 donly vdd vss sg13g2_dlygate4sd3_1
XWD2 donly2 donly1 vdd vss sg13g2_dlygate4sd1_1
XWU3 ulong uonly uonly2 vdd vss sg13g2_and2_1
XWD3 dlong donly donly2 vdd vss sg13g2_and2_1
XWA long ulong dlong vdd vss sg13g2_or2_1

* flag set by a long pulse, sampled and cleared on the falling reference edge
* The falling edge comes half a cycle after the compared edge, so a long dn pulse that
* ends at the rising edge has set the flag well before it is sampled.
XEN enb en vdd vss sg13g2_inv_1
XCL0 refn refl vdd vss sg13g2_inv_1
XCL1 refd refn vdd vss sg13g2_dlygate4sd1_1
XCL2 refdn refd vdd vss sg13g2_inv_1
XCL3 clrb refn refdn enb vdd vss sg13g2_a21oi_1
XFL flag flagn long vdd clrb vdd vss sg13g2_dfrbp_1

* flag resampled and held for two reference cycles, so the 120 MHz logic cannot miss it
XS1 seen1 seen1n refn flag en vdd vss sg13g2_dfrbp_1
XS2 seen2 seen2n refn seen1 en vdd vss sg13g2_dfrbp_1
XWO wide seen1 seen2 vdd vss sg13g2_or2_1
.ends pfd
