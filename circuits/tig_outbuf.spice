* tig_outbuf: edge gate and driver for one tdc input

.subckt tig_outbuf vdd vss in en out

* nand of the delayed bus and the enable, its in pin sized like a line x1 input
xmn1 y in m vss sg13_lv_nmos w=0.5u l=0.13u
xmn2 m en vss vss sg13_lv_nmos w=1u l=0.13u
xmp1 y in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmp2 y en vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* taper to a dfrbp clock pin and 20 fF of wire
xmi1n y1 y vss vss sg13_lv_nmos w=0.6u l=0.13u
xmi1p y1 y vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmi2n y2 y1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xmi2p y2 y1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xmi3n out y2 vss vss sg13_lv_nmos w=2.5u l=0.13u
xmi3p out y2 vdd vdd sg13_lv_pmos w=5u l=0.13u

.ends tig_outbuf
