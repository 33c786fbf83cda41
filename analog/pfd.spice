* detector flip-flop, a true single-phase clock stage with its D input tied high
* A rising clock pulls qb low through the two-high NMOS stack while x is high; rst pulls x low,
* which lifts qb. x recharges only once the clock falls, so a reset during a high clock holds
* qb up until the next rising edge. x and qb float for at most half a reference cycle.
.subckt pfd_tspc qb clk rst vdd vss
XM1 n1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u $ blocks the precharge while rst is high
XM2 x clk n1 vdd sg13_lv_pmos w=2u l=0.13u $ precharges x while the clock is low
XM3 x rst vss vss sg13_lv_nmos w=2u l=0.13u $ reset
XM4 qb x vdd vdd sg13_lv_pmos w=6u l=0.13u $ reset edge, wide for a small spread
XM5 qb clk n2 vss sg13_lv_nmos w=6u l=0.13u $ clock device at the output, n2 already low
XM6 n2 x vss vss sg13_lv_nmos w=6u l=0.13u
.ends pfd_tspc

* wide-pulse flag: rises for two reference cycles after up or dn alone lasts over about 0.3 ns
*   long  = up alone or dn alone, and the same delayed by two inverters
*   flag  = flip-flop with D high, clocked by long, cleared by a short pulse after the falling
*           reference edge and while en is low
*   seen1 = flag and seen2 = seen1, taken on the falling reference edge, reset while en is low
*   wide  = seen1 or seen2, high for two reference cycles so the 120 MHz logic cannot miss it
* Every latch is static, so en may stay low for any time.
.subckt pfd_wide up dn qub qdb refl en wide vdd vss

* ub = NAND(up, qdb), up alone inverted; db = NAND(dn, qub)
XAUN1 ub up ua vss sg13_lv_nmos w=0.64u l=0.13u $ a kit and2_1's input stage: a light load on up and qdb
XAUN2 ua qdb vss vss sg13_lv_nmos w=0.64u l=0.13u
XAUP1 ub up vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XAUP2 ub qdb vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XADN1 db dn da vss sg13_lv_nmos w=0.64u l=0.13u
XADN2 da qub vss vss sg13_lv_nmos w=0.64u l=0.13u
XADP1 db dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XADP2 db qub vdd vdd sg13_lv_pmos w=0.84u l=0.13u

* ub2 and db2: ub and db through two inverters, which set the flag's threshold
XDU1P ub1 ub vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum short-channel devices: the delay tracks corner and temperature as logic does
XDU1N ub1 ub vss vss sg13_lv_nmos w=0.15u l=0.13u
XDU2P ub2 ub1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XDU2N ub2 ub1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDUC vss ub2 vss vss sg13_lv_nmos w=1.05u l=1u $ gate as load: its area puts the threshold near 0.34 ns at tt
XDD1P db1 db vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XDD1N db1 db vss vss sg13_lv_nmos w=0.15u l=0.13u
XDD2P db2 db1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XDD2N db2 db1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDDC vss db2 vss vss sg13_lv_nmos w=1.05u l=1u $ as XDUC

* long = NOT((ub | ub2) & (db | db2))
XLN1 long ub lx vss sg13_lv_nmos w=0.42u l=0.13u $ small: a light lx keeps the up and dn thresholds within 3 %
XLN2 long ub2 lx vss sg13_lv_nmos w=0.42u l=0.13u
XLN3 lx db vss vss sg13_lv_nmos w=0.42u l=0.13u
XLN4 lx db2 vss vss sg13_lv_nmos w=0.42u l=0.13u
XLP1 lu ub vdd vdd sg13_lv_pmos w=1u l=0.13u $ wide enough for a full swing just above the threshold
XLP2 long ub2 lu vdd sg13_lv_pmos w=1u l=0.13u
XLP3 lv db vdd vdd sg13_lv_pmos w=1u l=0.13u
XLP4 long db2 lv vdd sg13_lv_pmos w=1u l=0.13u

* refn = NOT refl, refp = NOT refn, which clocks the latches
XCKNP refn refl vdd vdd sg13_lv_pmos w=1.12u l=0.13u $ an inv_1: refl's load matches fbl's
XCKNN refn refl vss vss sg13_lv_nmos w=0.74u l=0.13u
XCKPP refp refn vdd vdd sg13_lv_pmos w=1.12u l=0.13u $ drives eight latch gates and the clear gate
XCKPN refp refn vss vss sg13_lv_nmos w=0.74u l=0.13u
* refd = refn delayed by two stages, which sets the clear pulse's width
XCKAP refdb refn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XCKAN refdb refn vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, into XCKZN's long gate: the delay
XCKZP refd refdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ sharpens the pulse's end
XCKZN refd refdb vss vss sg13_lv_nmos w=0.7u l=1u
* clr = NOT((refp | refd) & en): high from refp's fall until refd rises, and while en is low
XCLN1 clr refp cx vss sg13_lv_nmos w=0.42u l=0.13u
XCLN2 clr refd cx vss sg13_lv_nmos w=0.42u l=0.13u
XCLN3 cx en vss vss sg13_lv_nmos w=0.42u l=0.13u
XCLP1 cy refp vdd vdd sg13_lv_pmos w=1u l=0.13u $ swings clr fully across four gates within the pulse
XCLP2 clr refd cy vdd sg13_lv_pmos w=1u l=0.13u
XCLP3 clr en vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ holds clr high while en is low

* flag flip-flop, two static latches with clear
* arm = NOT(clr | long & armb): set while long is low, held while it is high
XFAN1 arm long fa vss sg13_lv_nmos w=0.42u l=0.13u $ near-minimum: internal nodes only
XFAN2 fa armb vss vss sg13_lv_nmos w=0.42u l=0.13u
XFAN3 arm clr vss vss sg13_lv_nmos w=0.42u l=0.13u
XFAP1 fap clr vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XFAP2 arm long fap vdd sg13_lv_pmos w=0.84u l=0.13u
XFAP3 arm armb fap vdd sg13_lv_pmos w=0.84u l=0.13u
XFAIP armb arm vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XFAIN armb arm vss vss sg13_lv_nmos w=0.3u l=0.13u
* flagb = NOT(long & arm | flag), flag = NOT(flagb | clr): the clear wins
XFSN1 flagb long fs vss sg13_lv_nmos w=0.42u l=0.13u $ small, so a long pulse just over the threshold still sets it
XFSN2 fs arm vss vss sg13_lv_nmos w=0.42u l=0.13u
XFSN3 flagb flag vss vss sg13_lv_nmos w=0.42u l=0.13u
XFSP1 ft flag vdd vdd sg13_lv_pmos w=0.84u l=0.13u $ PMOS twice the NMOS in the stacks
XFSP2 flagb long ft vdd sg13_lv_pmos w=0.84u l=0.13u
XFSP3 flagb arm ft vdd sg13_lv_pmos w=0.84u l=0.13u
XFON1 flag flagb vss vss sg13_lv_nmos w=0.42u l=0.13u
XFON2 flag clr vss vss sg13_lv_nmos w=0.42u l=0.13u
XFOP1 fo clr vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XFOP2 flag flagb fo vdd sg13_lv_pmos w=0.84u l=0.13u

* seen1 and seen2: master-slave flip-flops taken on refn's rise, reset while en is low
* master: m follows D while refn is low; mb = NAND(m, en), fed back while refn is high
* slave: s follows mb while refn is high; seen = NOT s, NAND(seen, en) fed back while refn is low
* Minimum devices: each node drives one or two gates.
XS1TN m1 refp flag vss sg13_lv_nmos w=0.3u l=0.13u
XS1TP m1 refn flag vdd sg13_lv_pmos w=0.3u l=0.13u
XS1GN1 mb1 m1 s1x vss sg13_lv_nmos w=0.42u l=0.13u
XS1GN2 s1x en vss vss sg13_lv_nmos w=0.42u l=0.13u
XS1GP1 mb1 m1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XS1GP2 mb1 en vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XS1FP1 s1a mb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS1FP2 m1 refp s1a vdd sg13_lv_pmos w=0.3u l=0.13u
XS1FN1 m1 refn s1b vss sg13_lv_nmos w=0.3u l=0.13u
XS1FN2 s1b mb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS1SN s1 refn mb1 vss sg13_lv_nmos w=0.3u l=0.13u
XS1SP s1 refp mb1 vdd sg13_lv_pmos w=0.3u l=0.13u
XS1QP seen1 s1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XS1QN seen1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS1KP1 s1c seen1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS1KP2 s1 refn s1c vdd sg13_lv_pmos w=0.3u l=0.13u
XS1KP3 s1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS1KN1 s1 refp s1d vss sg13_lv_nmos w=0.3u l=0.13u
XS1KN2 s1d seen1 s1e vss sg13_lv_nmos w=0.3u l=0.13u
XS1KN3 s1e en vss vss sg13_lv_nmos w=0.3u l=0.13u
XS2TN m2 refp seen1 vss sg13_lv_nmos w=0.3u l=0.13u
XS2TP m2 refn seen1 vdd sg13_lv_pmos w=0.3u l=0.13u
XS2GN1 mb2 m2 s2x vss sg13_lv_nmos w=0.42u l=0.13u
XS2GN2 s2x en vss vss sg13_lv_nmos w=0.42u l=0.13u
XS2GP1 mb2 m2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XS2GP2 mb2 en vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XS2FP1 s2a mb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS2FP2 m2 refp s2a vdd sg13_lv_pmos w=0.3u l=0.13u
XS2FN1 m2 refn s2b vss sg13_lv_nmos w=0.3u l=0.13u
XS2FN2 s2b mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS2SN s2 refn mb2 vss sg13_lv_nmos w=0.3u l=0.13u
XS2SP s2 refp mb2 vdd sg13_lv_pmos w=0.3u l=0.13u
XS2QP seen2 s2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
XS2QN seen2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS2KP1 s2c seen2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS2KP2 s2 refn s2c vdd sg13_lv_pmos w=0.3u l=0.13u
XS2KP3 s2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS2KN1 s2 refp s2d vss sg13_lv_nmos w=0.3u l=0.13u
XS2KN2 s2d seen2 s2e vss sg13_lv_nmos w=0.3u l=0.13u
XS2KN3 s2e en vss vss sg13_lv_nmos w=0.3u l=0.13u

* wide = seen1 | seen2 = NAND(s1, s2)
XWN1 wide s1 wx vss sg13_lv_nmos w=1u l=0.13u $ about a kit or2_1's drive, light on the slave nodes
XWN2 wx s2 vss vss sg13_lv_nmos w=1u l=0.13u
XWP1 wide s1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
XWP2 wide s2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
.ends pfd_wide

* tristate phase-frequency detector with force inputs and a wide-pulse flag
.subckt pfd ref fb en force_up force_dn up dn wide vdd vss

* Each pin drives its flip-flop's clock directly, so a pin's edge reaches its switch gate through
* five stages (up) or four (dn), the pump's included, and few devices add timing spread.
* The flag logic hangs on ref through a buf_1, with a matching buf_1 and wire on fb.
XFU qub ref rst vdd vss pfd_tspc
XFD qdb fb rst vdd vss pfd_tspc
XBR2 refl ref vdd vss sg13g2_buf_1
XBF2 fbl fb vdd vss sg13g2_buf_1
XCFL fbl vss cparasitic c=5f

* outputs, NAND of qb and the inverted force line: a force line holds its output high while
* the detector is disabled (the logic forces only then), and stays out of the path otherwise
XIU fub force_up vdd vss sg13g2_inv_1
XID fdb force_dn vdd vss sg13g2_inv_1
XQUP up qub vdd vdd sg13_lv_pmos w=4.2u l=0.13u $ narrower than dn's: its slower rise offsets the pump's third up stage
XQUF up fub vdd vdd sg13_lv_pmos w=6u l=0.13u
XQUN up qub qux vss sg13_lv_nmos w=6u l=0.13u $ 6 um stack, sharp trailing edge into the pump
XQUM qux fub vss vss sg13_lv_nmos w=6u l=0.13u
XQDP dn qdb vdd vdd sg13_lv_pmos w=6u l=0.13u
XQDF dn fdb vdd vdd sg13_lv_pmos w=6u l=0.13u
XQDN dn qdb qdx vss sg13_lv_nmos w=6u l=0.13u
XQDM qdx fdb vss vss sg13_lv_nmos w=6u l=0.13u
XCU up vss cparasitic c=5f
XCD dn vss cparasitic c=5f

* reset: both outputs high, or the detector disabled
* The inverter pair holds the reset long enough for the pump's switches to turn fully on at
* every corner; the pulses overlap for about 0.44 ns at slow and -40 C.
XRAP both up vdd vdd sg13_lv_pmos w=1u l=0.13u $ small: equal light loads on up and dn
XRBP both dn vdd vdd sg13_lv_pmos w=1u l=0.13u
XRAN both up rx vss sg13_lv_nmos w=1u l=0.13u
XRBN rx dn vss vss sg13_lv_nmos w=1u l=0.13u
XRI1P bothn both vdd vdd sg13_lv_pmos w=1u l=0.13u
XRI1N bothn both vss vss sg13_lv_nmos w=0.5u l=0.13u
XRI2P bothd bothn vdd vdd sg13_lv_pmos w=1u l=0.13u
XRI2N bothd bothn vss vss sg13_lv_nmos w=0.5u l=0.13u
XRCP rst bothd vdd vdd sg13_lv_pmos w=4u l=0.13u $ 4 um: drives the reset devices of both flip-flops
XREP rst en vdd vdd sg13_lv_pmos w=4u l=0.13u
XRCN rst bothd ry vss sg13_lv_nmos w=4u l=0.13u
XREN ry en vss vss sg13_lv_nmos w=4u l=0.13u

* flag of a long unmatched up or dn pulse, sampled on the falling reference edge, which comes
* half a cycle after the compared edge
XW up dn qub qdb refl en wide vdd vss pfd_wide
.ends pfd
