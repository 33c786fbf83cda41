* detector flip-flop, the kit's sdfbbp with its D input tied high and no scan input
* Every device is six times the cell's width, which cuts its timing spread from mismatch to
* 0.4 of the cell's. The set input overrides reset, as in the cell.
.subckt pfd_flop q qn clk resetb setb vdd vss
XMN1 reset resetb vss vss sg13_lv_nmos w=2.52u l=0.13u
XMN2 clkb clk vss vss sg13_lv_nmos w=4.44u l=0.13u
XMN3 clkbb clkb vss vss sg13_lv_nmos w=4.44u l=0.13u
XMN8 vss clkb mtg vss sg13_lv_nmos w=2.52u l=0.13u
XMN9 master mtg net12 vss sg13_lv_nmos w=3.30u l=0.13u
XMN10 net12 setb vss vss sg13_lv_nmos w=3.30u l=0.13u
XMN11 master reset net12 vss sg13_lv_nmos w=3.30u l=0.13u
XMN12 mtg clkbb net15 vss sg13_lv_nmos w=2.52u l=0.13u
XMN13 net15 master vss vss sg13_lv_nmos w=2.52u l=0.13u
XMN14 slave clkbb net13 vss sg13_lv_nmos w=3.30u l=0.13u
XMN15 net13 master vss vss sg13_lv_nmos w=3.30u l=0.13u
XMN16 slave clkb net14 vss sg13_lv_nmos w=2.52u l=0.13u
XMN17 net14 state vss vss sg13_lv_nmos w=2.52u l=0.13u
XMN18 state slave net11 vss sg13_lv_nmos w=4.44u l=0.13u
XMN19 net11 setb vss vss sg13_lv_nmos w=4.44u l=0.13u
XMN20 state reset net11 vss sg13_lv_nmos w=4.44u l=0.13u
XMN21 qn state vss vss sg13_lv_nmos w=4.44u l=0.13u
XMN22 stateb state vss vss sg13_lv_nmos w=3.30u l=0.13u
XMN23 q stateb vss vss sg13_lv_nmos w=4.44u l=0.13u
XMP1 reset resetb vdd vdd sg13_lv_pmos w=3.84u l=0.13u
XMP2 clkb clk vdd vdd sg13_lv_pmos w=6.72u l=0.13u
XMP3 clkbb clkb vdd vdd sg13_lv_pmos w=6.72u l=0.13u
XMP8 vss clkbb mtg vdd sg13_lv_pmos w=3.84u l=0.13u
XMP9 net7 reset vdd vdd sg13_lv_pmos w=5.04u l=0.13u
XMP10 master mtg net7 vdd sg13_lv_pmos w=5.04u l=0.13u
XMP11 master setb vdd vdd sg13_lv_pmos w=5.04u l=0.13u
XMP12 net10 master vdd vdd sg13_lv_pmos w=2.52u l=0.13u
XMP13 mtg clkb net10 vdd sg13_lv_pmos w=2.52u l=0.13u
XMP14 net1 master vdd vdd sg13_lv_pmos w=5.04u l=0.13u
XMP15 slave clkb net1 vdd sg13_lv_pmos w=5.04u l=0.13u
XMP16 net6 state vdd vdd sg13_lv_pmos w=2.52u l=0.13u
XMP17 slave clkbb net6 vdd sg13_lv_pmos w=2.52u l=0.13u
XMP18 net8 reset vdd vdd sg13_lv_pmos w=6.00u l=0.13u
XMP19 state slave net8 vdd sg13_lv_pmos w=6.00u l=0.13u
XMP20 state setb vdd vdd sg13_lv_pmos w=6.00u l=0.13u
XMP21 qn state vdd vdd sg13_lv_pmos w=6.72u l=0.13u
XMP22 stateb state vdd vdd sg13_lv_pmos w=5.04u l=0.13u
XMP23 q stateb vdd vdd sg13_lv_pmos w=6.72u l=0.13u
.ends pfd_flop

* tristate phase-frequency detector with force inputs and a wide-pulse flag
.subckt pfd ref fb en force_up force_dn up dn wide vdd vss

* input buffers, equal loads on ref and fb
XBR1 refc ref vdd vss sg13g2_buf_4
XBF1 fbc fb vdd vss sg13g2_buf_4
XBR2 refl ref vdd vss sg13g2_buf_1
XBF2 fbl fb vdd vss sg13g2_buf_1
XCFL fbl vss cparasitic c=5f

* detector flip-flops, set by the force lines
* A force line sets its flip-flop, which holds the output high with the detector disabled
* and keeps the force lines out of the up and down paths.
XFU qu qub refc rstb setub vdd vss pfd_flop
XFD qd qdb fbc rstb setdb vdd vss pfd_flop
XIU setub force_up vdd vss sg13g2_inv_1
XID setdb force_dn vdd vss sg13g2_inv_1

* reset path
* The delay cell stretches the reset pulse so both flip-flops clear fully at every corner.
XRN both qu qd vdd vss sg13g2_nand2_1
XRX bothx qdb vdd vdd vss sg13g2_nand2_1 $ load on qdb equal to the reset gate's on qu
XRD bothd both vdd vss sg13g2_dlygate4sd1_1
XRE rstb bothd en vdd vss sg13g2_and2_2
XCR rstb vss cparasitic c=2f

* up and down paths
* Up leaves from Q and down from Q_N, and each passes five inverters of equal sizes to its
* switch gate, two here and three in the pump for up, three here and two in the pump for down.
XU1P u1 qu vdd vdd sg13_lv_pmos w=2u l=0.13u
XU1N u1 qu vss vss sg13_lv_nmos w=1u l=0.13u
XU2P up u1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XU2N up u1 vss vss sg13_lv_nmos w=2u l=0.13u
XD1P d1 qdb vdd vdd sg13_lv_pmos w=2u l=0.13u
XD1N d1 qdb vss vss sg13_lv_nmos w=1u l=0.13u
XD2P d2 d1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XD2N d2 d1 vss vss sg13_lv_nmos w=2u l=0.13u
XD3P dn d2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XD3N dn d2 vss vss sg13_lv_nmos w=2u l=0.13u
XCU up vss cparasitic c=5f
XCD2 d2 vss cparasitic c=5f $ matches the wire on up
XCD dn vss cparasitic c=5f

* non-overlapping part of up or dn longer than about 0.3 ns
XWU uonly qu qdb vdd vss sg13g2_and2_1
XWD donly qd qub vdd vss sg13g2_and2_1
XWU1 uonly1 uonly vdd vss sg13g2_dlygate4sd1_1
XWU2 uonly2 uonly1 vdd vss sg13g2_dlygate4sd1_1
XWD1 donly1 donly vdd vss sg13g2_dlygate4sd1_1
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
