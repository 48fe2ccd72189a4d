* tig_vcd: dither stage, a copy of one line stage with its loads

.subckt tig_vcd vdd vss in out vd vbpc vbpx vbnx

* controlled falling transition, footer on the dac voltage
* footer 2.25u/0.25u: six times the replica in tig_bias, and light on the dac tap
xm1h h1 vbpc vdd vdd sg13_lv_pmos w=18u l=0.5u
xm1p n1 in h1 vdd sg13_lv_pmos w=2u l=0.13u
xm1n n1 in f1 vss sg13_lv_nmos w=1u l=0.13u
xm1f f1 vd vss vss sg13_lv_nmos w=2.25u l=0.25u

* the loads of a line x1 node: dummy gate, loop gate held on, inject gate and flush held off
xmdn nd n1 vss vss sg13_lv_nmos w=1u l=0.13u
xmdp nd n1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmln n2 vdd n1 vss sg13_lv_nmos w=0.6u l=0.13u
xmlp n2 vss n1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmin n2 vss vdd vss sg13_lv_nmos w=0.6u l=0.13u
xmip n2 vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmfl n2 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* fixed starved rising transition, slow bias in the stop copy, fast bias in the start copy
xm2h h2 vbpx vdd vdd sg13_lv_pmos w=18u l=0.5u
xm2p out n2 h2 vdd sg13_lv_pmos w=2u l=0.13u
xm2n out n2 f2 vss sg13_lv_nmos w=1u l=0.13u
xm2f f2 vbnx vss vss sg13_lv_nmos w=9u l=1u

* tap buffer input load, as on a line x2 node
xmtn nt out vss vss sg13_lv_nmos w=1u l=0.13u
xmtp nt out vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends tig_vcd
