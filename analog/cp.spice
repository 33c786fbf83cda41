* current-steering charge pump with replica loop and dump buffer
.subckt cp up dn c0 c1 c2 c3 c4 c5 iref vtune vdd vss

* switch drives
* up crosses three stages here and dn two. The extra stage widens the up switch's pulse, and the
* detector's up output rises later than dn by as much.
* Each dump switch is gated by its own main switch and the signal two stages earlier, so the
* pair makes before it breaks.
XMU3P ub up vdd vdd sg13_lv_pmos w=4u l=0.13u
XMU3N ub up vss vss sg13_lv_nmos w=2u l=0.13u
XMU4P ut ub vdd vdd sg13_lv_pmos w=9.5u l=0.13u
XMU4N ut ub vss vss sg13_lv_nmos w=4u l=0.13u
XMU5P umain ut vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ large last stage, sharp edges and small spread
XMU5N umain ut vss vss sg13_lv_nmos w=8u l=0.13u
XMD4P db dn vdd vdd sg13_lv_pmos w=9.5u l=0.13u
XMD4N db dn vss vss sg13_lv_nmos w=4u l=0.13u
XMD5P dmain db vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ large last stage, sharp edges and small spread
XMD5N dmain db vss vss sg13_lv_nmos w=8u l=0.13u
XCUB ub vss cparasitic c=5f $ matches the wire on dn

* dump gates, NOR of ub and umain, NAND of dn and dmain
XMU7 un ub vdd vdd sg13_lv_pmos w=4u l=0.13u
XMU8 udump umain un vdd sg13_lv_pmos w=4u l=0.13u
XMU9 udump ub vss vss sg13_lv_nmos w=1u l=0.13u
XMU10 udump umain vss vss sg13_lv_nmos w=1u l=0.13u
XMD6 ddump dn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMD7 ddump dmain vdd vdd sg13_lv_pmos w=2u l=0.13u
XMD8 ddump dn dx vss sg13_lv_nmos w=2u l=0.13u
XMD9 dx dmain vss vss sg13_lv_nmos w=2u l=0.13u

* code inverters for the PMOS code switches
XMI0P cb0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI0N cb0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI1P cb1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI1N cb1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI2P cb2 c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI2N cb2 c2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI3P cb3 c3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI3N cb3 c3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI4P cb4 c4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI4N cb4 c4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI5P cb5 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI5N cb5 c5 vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference diode, four units from iref
XMREF iref iref vss vss sg13_lv_nmos w=2u l=2u m=4 $ iref (about 29 uA) sources into this diode, 7.3 uA a unit

* down sources, binary weighted, code switches at the source
XMN0 sn iref n0 vss sg13_lv_nmos w=2u l=2u m=1 $ 2u/2u unit for matching, 7.3 uA
XMN1 sn iref n1 vss sg13_lv_nmos w=2u l=2u m=2
XMN2 sn iref n2 vss sg13_lv_nmos w=2u l=2u m=4
XMN3 sn iref n3 vss sg13_lv_nmos w=2u l=2u m=8
XMN4 sn iref n4 vss sg13_lv_nmos w=2u l=2u m=16
XMN5 sn iref n5 vss sg13_lv_nmos w=2u l=2u m=32
XMNS0 n0 c0 vss vss sg13_lv_nmos w=2u l=0.13u m=1 $ code switch, 2 um a unit, mV drop
XMNS1 n1 c1 vss vss sg13_lv_nmos w=2u l=0.13u m=2
XMNS2 n2 c2 vss vss sg13_lv_nmos w=2u l=0.13u m=4
XMNS3 n3 c3 vss vss sg13_lv_nmos w=2u l=0.13u m=8
XMNS4 n4 c4 vss vss sg13_lv_nmos w=2u l=0.13u m=16
XMNS5 n5 c5 vss vss sg13_lv_nmos w=2u l=0.13u m=32

* up sources
XMP0 sp vbp p0 vdd sg13_lv_pmos w=4u l=2u m=1 $ 4u/2u unit for matching
XMP1 sp vbp p1 vdd sg13_lv_pmos w=4u l=2u m=2
XMP2 sp vbp p2 vdd sg13_lv_pmos w=4u l=2u m=4
XMP3 sp vbp p3 vdd sg13_lv_pmos w=4u l=2u m=8
XMP4 sp vbp p4 vdd sg13_lv_pmos w=4u l=2u m=16
XMP5 sp vbp p5 vdd sg13_lv_pmos w=4u l=2u m=32
XMPS0 p0 cb0 vdd vdd sg13_lv_pmos w=4u l=0.13u m=1 $ code switch, 4 um a unit, mV drop
XMPS1 p1 cb1 vdd vdd sg13_lv_pmos w=4u l=0.13u m=2
XMPS2 p2 cb2 vdd vdd sg13_lv_pmos w=4u l=0.13u m=4
XMPS3 p3 cb3 vdd vdd sg13_lv_pmos w=4u l=0.13u m=8
XMPS4 p4 cb4 vdd vdd sg13_lv_pmos w=4u l=0.13u m=16
XMPS5 p5 cb5 vdd vdd sg13_lv_pmos w=4u l=0.13u m=32

* output and dump switches
* The PMOS switches sit in their own well tied to sp, to keep the body effect off them at low vtune.
XMSU vtune umain sp sp sg13_lv_pmos w=8u l=0.13u ng=2 $ 8 um in 4 um fingers, small channel charge
XMSUD dump udump sp sp sg13_lv_pmos w=8u l=0.13u ng=2
XMSD vtune dmain sn vss sg13_lv_nmos w=6u l=0.13u ng=1 $ 6 um, small channel charge
XMSDD dump ddump sn vss sg13_lv_nmos w=6u l=0.13u ng=1
XMSUX vtune udump vtune sp sg13_lv_pmos w=4u l=0.13u $ half-size dummy, takes back the switch's channel charge
XMSDX vtune ddump vtune vss sg13_lv_nmos w=3u l=0.13u $ half-size dummy
XCSP sp vss cparasitic c=20f
XCSN sn vss cparasitic c=20f
XCD dump vss cap_cmim w=50u l=50u $ about 4 pF, takes the idle source's charge over a one-sided pulse

* replica leg, a half-size copy of the coded sources and switches (bit 0 full size)
* Its code follows the output's, so both legs see the same switch drop at every code.
XMRP0 rp vbp rp0 vdd sg13_lv_pmos w=4u l=2u m=1 $ bit 0 at full size, see the leg comment
XMRP1 rp vbp rp1 vdd sg13_lv_pmos w=4u l=2u m=1
XMRP2 rp vbp rp2 vdd sg13_lv_pmos w=4u l=2u m=2
XMRP3 rp vbp rp3 vdd sg13_lv_pmos w=4u l=2u m=4
XMRP4 rp vbp rp4 vdd sg13_lv_pmos w=4u l=2u m=8
XMRP5 rp vbp rp5 vdd sg13_lv_pmos w=4u l=2u m=16
XMRPS0 rp0 cb0 vdd vdd sg13_lv_pmos w=4u l=0.13u m=1
XMRPS1 rp1 cb1 vdd vdd sg13_lv_pmos w=4u l=0.13u m=1
XMRPS2 rp2 cb2 vdd vdd sg13_lv_pmos w=4u l=0.13u m=2
XMRPS3 rp3 cb3 vdd vdd sg13_lv_pmos w=4u l=0.13u m=4
XMRPS4 rp4 cb4 vdd vdd sg13_lv_pmos w=4u l=0.13u m=8
XMRPS5 rp5 cb5 vdd vdd sg13_lv_pmos w=4u l=0.13u m=16
XMRPW vrep vss rp rp sg13_lv_pmos w=4.0u l=0.13u ng=1 $ half the output switch
XMRNW vrep vdd rn vss sg13_lv_nmos w=3.0u l=0.13u $ half the output switch
XMRN0 rn iref rn0 vss sg13_lv_nmos w=2u l=2u m=1
XMRN1 rn iref rn1 vss sg13_lv_nmos w=2u l=2u m=1
XMRN2 rn iref rn2 vss sg13_lv_nmos w=2u l=2u m=2
XMRN3 rn iref rn3 vss sg13_lv_nmos w=2u l=2u m=4
XMRN4 rn iref rn4 vss sg13_lv_nmos w=2u l=2u m=8
XMRN5 rn iref rn5 vss sg13_lv_nmos w=2u l=2u m=16
XMRNS0 rn0 c0 vss vss sg13_lv_nmos w=2u l=0.13u m=1
XMRNS1 rn1 c1 vss vss sg13_lv_nmos w=2u l=0.13u m=1
XMRNS2 rn2 c2 vss vss sg13_lv_nmos w=2u l=0.13u m=2
XMRNS3 rn3 c3 vss vss sg13_lv_nmos w=2u l=0.13u m=4
XMRNS4 rn4 c4 vss vss sg13_lv_nmos w=2u l=0.13u m=8
XMRNS5 rn5 c5 vss vss sg13_lv_nmos w=2u l=0.13u m=16
XCRP rp vss cparasitic c=10f
XCRN rn vss cparasitic c=10f

* replica loop compensation
* The OTA drives the gates of every up source (about 7 pF), and without a split pole the loop
* crossed unity near 30 MHz with under 20 degrees of margin and rang at tt and fast.
XMRC vrep rz cap_cmim w=44.7u l=44.7u $ 3 pF Miller across the replica leg
XMRZ rz vbp vss rppd w=1u l=7.86u b=0 $ 2 kohm, moves the Miller zero into the left half-plane

* OTA tail bias
XMBN vbo iref vss vss sg13_lv_nmos w=2u l=2u m=1 $ one unit for the PMOS bias
XMBP vbo vbo vdd vdd sg13_lv_pmos w=4u l=2u m=1 $ PMOS tail reference

* level shifters for the NMOS input pairs, so those pairs keep their headroom at high vtune
XLF1 vdd vtune lt vss sg13_lv_nmos w=16u l=4u ng=4 $ about 0.3 V shift, weak inversion, large for a small offset
XLF2 vdd dump ld vss sg13_lv_nmos w=16u l=4u ng=4
XLF3 vdd vrep lr vss sg13_lv_nmos w=16u l=4u ng=4
XLS1 lt iref vss vss sg13_lv_nmos w=8u l=8u ng=2 $ one unit's current in a large device
XLS2 ld iref vss vss sg13_lv_nmos w=8u l=8u ng=2
XLS3 lr iref vss vss sg13_lv_nmos w=8u l=8u ng=2

* replica OTA, both input pairs summed, drives the up-source gates
XMAT1 at1 iref vss vss sg13_lv_nmos w=2u l=2u m=1 $ one unit tail
XMA1 aa1 lr at1 vss sg13_lv_nmos w=4u l=1u $ 4u/1u pair
XMA2 vbp lt at1 vss sg13_lv_nmos w=4u l=1u
XMA3 aa1 aa1 vdd vdd sg13_lv_pmos w=4u l=2u $ long load for gain
XMA4 vbp aa1 vdd vdd sg13_lv_pmos w=4u l=2u
XMAT2 at2 vbo vdd vdd sg13_lv_pmos w=4u l=2u m=1 $ one unit tail
XMA5 ab1 vrep at2 vdd sg13_lv_pmos w=8u l=1u $ 16u/2u pair
XMA6 vbp vtune at2 vdd sg13_lv_pmos w=8u l=1u
XMA7 ab1 ab1 vss vss sg13_lv_nmos w=2u l=2u
XMA8 vbp ab1 vss vss sg13_lv_nmos w=2u l=2u

* dump buffer, two stages so the pump's own up-down difference cannot pull the dump node off vtune
XMBT1 bt1 iref vss vss sg13_lv_nmos w=2u l=2u m=1 $ one unit tail
XMB1 ba1 ld bt1 vss sg13_lv_nmos w=32u l=2u ng=8 $ large pair, weak inversion, small offset
XMB2 bo1 lt bt1 vss sg13_lv_nmos w=32u l=2u ng=8
XMB3 ba1 ba1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2 $ long load, ba1 near bo1 for a small offset
XMB4 bo1 ba1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
XMBT2 bt2 vbo vdd vdd sg13_lv_pmos w=4u l=2u m=2 $ two units, so bt2 sits high enough for XMB6 at fast, hot, 1.26 V and low vtune
XMB5 bb1 dump bt2 vdd sg13_lv_pmos w=6u l=6u ng=2 $ long pair, raises bt2 with the tail
XMB6 bo1 vtune bt2 vdd sg13_lv_pmos w=6u l=6u ng=2 $ 36 um2 a device for matching
XMB7 bb1 bb1 vss vss sg13_lv_nmos w=3u l=16u $ narrow long load, bb1 near bo1 so the mirror's drains match
XMB8 bo1 bb1 vss vss sg13_lv_nmos w=3u l=16u
XMB9 dump bo1 vdd vdd sg13_lv_pmos w=12u l=0.26u ng=4 $ bo1 0.33 V below bt2 at fast, 125 C and 0.29 of vdd, so XMB6 stays saturated
XMB10 dump iref vss vss sg13_lv_nmos w=2u l=2u m=1 $ one unit sink

* dump sink, a half-size copy of the down sources (bit 0 full size)
* The idle source runs into the dump node over a one-sided pulse, a quarter of the pump current
* on average at 1 ns of error, so the output stage rests at half the pump current and swings both ways.
XMBS0 dump iref ds0 vss sg13_lv_nmos w=2u l=2u m=1
XMBS1 dump iref ds1 vss sg13_lv_nmos w=2u l=2u m=1
XMBS2 dump iref ds2 vss sg13_lv_nmos w=2u l=2u m=2
XMBS3 dump iref ds3 vss sg13_lv_nmos w=2u l=2u m=4
XMBS4 dump iref ds4 vss sg13_lv_nmos w=2u l=2u m=8
XMBS5 dump iref ds5 vss sg13_lv_nmos w=2u l=2u m=16
XMBW0 ds0 c0 vss vss sg13_lv_nmos w=2u l=0.13u m=1
XMBW1 ds1 c1 vss vss sg13_lv_nmos w=2u l=0.13u m=1
XMBW2 ds2 c2 vss vss sg13_lv_nmos w=2u l=0.13u m=2
XMBW3 ds3 c3 vss vss sg13_lv_nmos w=2u l=0.13u m=4
XMBW4 ds4 c4 vss vss sg13_lv_nmos w=2u l=0.13u m=8
XMBW5 ds5 c5 vss vss sg13_lv_nmos w=2u l=0.13u m=16
XMBC bo1 bz cap_cmim w=24u l=24u $ 0.86 pF Miller, for the PMOS pair's two-unit tail
* The zero sits near the loop's unity frequency against the lag of the pairs' mirrors, which left
* the loop 25 degrees of margin at fast with 2 kohm.
XMBR bz dump vss rppd w=1u l=60.8u b=0 $ about 16 kohm, zero near 12 MHz with the 0.86 pF
.ends cp
