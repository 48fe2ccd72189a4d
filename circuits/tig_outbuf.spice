* tig_outbuf: edge gate and driver for one tdc input

.subckt tig_outbuf vdd vss in en out

* nand of the delayed bus and the enable
* the in pin repeats a line x1 input (two 1.6u/0.2u nmos and a 0.6u pmos), so that
* the dither stage sees the load of a line stage, and the split nmos averages the
* threshold error that the slow dither edge turns into time
xmna y in m vss sg13_lv_nmos w=1.6u l=0.2u
xmnb y in m vss sg13_lv_nmos w=1.6u l=0.2u
xmne m en vss vss sg13_lv_nmos w=4u l=0.13u
xmpi y in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpe y en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* driver for a dfrbp clock pin and 20 fF of wire
* the rising edge is timed, so its pmos is split to average the length error
xmdn out y vss vss sg13_lv_nmos w=1.5u l=0.13u
xmdpa out y vdd vdd sg13_lv_pmos w=2u l=0.13u
xmdpb out y vdd vdd sg13_lv_pmos w=2u l=0.13u
xmdpc out y vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends tig_outbuf
