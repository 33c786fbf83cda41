* vtune window comparators, low under 0.35 V and high over 0.68 V
.subckt vtmon vtune lo hi vdd vss

* thresholds from a ladder, 0.29 and 0.57 of vdd
XR1 vdd th vss rppd w=0.5u l=220u b=0 $ ladder about 270 kohm, 4.4 uA
XR2 th tl vss rppd w=0.5u l=140u b=0
XR3 tl vss vss rppd w=0.5u l=150u b=0

* bias, about 4 uA
XRB vdd nb vss rppd w=0.5u l=300u b=0 $ about 160 kohm, 4 uA bias
XMB nb nb vss vss sg13_lv_nmos w=1u l=2u
XMBP pb nb vss vss sg13_lv_nmos w=1u l=2u
XMBD pb pb vdd vdd sg13_lv_pmos w=2u l=2u

* low comparator, PMOS pair for the 0.35 V input
XMLT lt pb vdd vdd sg13_lv_pmos w=2u l=2u
XML1 la tl lt vdd sg13_lv_pmos w=4u l=1u $ PMOS pair for the low threshold
XML2 lb vtune lt vdd sg13_lv_pmos w=4u l=1u
XML3 la la vss vss sg13_lv_nmos w=1u l=1u
XML4 lb la vss vss sg13_lv_nmos w=1u l=1u
XML5 lob lb vdd vdd sg13_lv_pmos w=1u l=0.13u
XML6 lob lb vss vss sg13_lv_nmos w=0.5u l=0.13u
XML7 lo lob vdd vdd sg13_lv_pmos w=1u l=0.13u
XML8 lo lob vss vss sg13_lv_nmos w=0.5u l=0.13u

* high comparator, NMOS pair for the 0.68 V input
XMHT ht nb vss vss sg13_lv_nmos w=1u l=2u
XMH1 ha vtune ht vss sg13_lv_nmos w=4u l=1u $ NMOS pair for the high threshold
XMH2 hb th ht vss sg13_lv_nmos w=4u l=1u
XMH3 ha ha vdd vdd sg13_lv_pmos w=2u l=1u
XMH4 hb ha vdd vdd sg13_lv_pmos w=2u l=1u
XMH5 hib hb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMH6 hib hb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMH7 hi hib vdd vdd sg13_lv_pmos w=1u l=0.13u
XMH8 hi hib vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends vtmon
