* tig_dac: rppd string between the two replica ends, two 16-way gate trees

.subckt tig_dac vdd vss vdacf vdacs code0 code1 code2 code3 vdstop vdstart

* code complements
xmci0n cb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmci0p cb0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmci1n cb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmci1p cb1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmci2n cb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmci2p cb2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmci3n cb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmci3p cb3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* string of 30 kohm segments
* half segments next to tap 0 and tap 15 put the taps half a step inside their range
* end legs of 3.5 segments scale the tap range to 15/23 of the replica difference,
* because a tig_vcd falling transition carries 0.72 of the unit on the array, not 0.5
xre0a vdacf e0a vss rppd w=0.5u l=58u
xre0b e0a e0b vss rppd w=0.5u l=58u
xre0c e0b e0c vss rppd w=0.5u l=58u
xre0d e0c e0 vss rppd w=0.5u l=58u
xre0e e0c e0 vss rppd w=0.5u l=58u
xrh0a e0 t0 vss rppd w=0.5u l=58u
xrh0b e0 t0 vss rppd w=0.5u l=58u
xrs1 t0 t1 vss rppd w=0.5u l=58u
xrs2 t1 t2 vss rppd w=0.5u l=58u
xrs3 t2 t3 vss rppd w=0.5u l=58u
xrs4 t3 t4 vss rppd w=0.5u l=58u
xrs5 t4 t5 vss rppd w=0.5u l=58u
xrs6 t5 t6 vss rppd w=0.5u l=58u
xrs7 t6 t7 vss rppd w=0.5u l=58u
xrs8 t7 t8 vss rppd w=0.5u l=58u
xrs9 t8 t9 vss rppd w=0.5u l=58u
xrs10 t9 t10 vss rppd w=0.5u l=58u
xrs11 t10 t11 vss rppd w=0.5u l=58u
xrs12 t11 t12 vss rppd w=0.5u l=58u
xrs13 t12 t13 vss rppd w=0.5u l=58u
xrs14 t13 t14 vss rppd w=0.5u l=58u
xrs15 t14 t15 vss rppd w=0.5u l=58u
xrh16a t15 e16 vss rppd w=0.5u l=58u
xrh16b t15 e16 vss rppd w=0.5u l=58u
xre16a e16 e16a vss rppd w=0.5u l=58u
xre16b e16 e16a vss rppd w=0.5u l=58u
xre16c e16a e16b vss rppd w=0.5u l=58u
xre16d e16b e16c vss rppd w=0.5u l=58u
xre16e e16c vdacs vss rppd w=0.5u l=58u

* stp tree
xmstp0_0an stp0_0 cb0 t0 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_0ap stp0_0 code0 t0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_0bn stp0_0 code0 t1 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_0bp stp0_0 cb0 t1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_1an stp0_1 cb0 t2 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_1ap stp0_1 code0 t2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_1bn stp0_1 code0 t3 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_1bp stp0_1 cb0 t3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_2an stp0_2 cb0 t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_2ap stp0_2 code0 t4 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_2bn stp0_2 code0 t5 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_2bp stp0_2 cb0 t5 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_3an stp0_3 cb0 t6 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_3ap stp0_3 code0 t6 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_3bn stp0_3 code0 t7 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_3bp stp0_3 cb0 t7 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_4an stp0_4 cb0 t8 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_4ap stp0_4 code0 t8 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_4bn stp0_4 code0 t9 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_4bp stp0_4 cb0 t9 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_5an stp0_5 cb0 t10 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_5ap stp0_5 code0 t10 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_5bn stp0_5 code0 t11 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_5bp stp0_5 cb0 t11 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_6an stp0_6 cb0 t12 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_6ap stp0_6 code0 t12 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_6bn stp0_6 code0 t13 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_6bp stp0_6 cb0 t13 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_7an stp0_7 cb0 t14 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_7ap stp0_7 code0 t14 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_7bn stp0_7 code0 t15 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_7bp stp0_7 cb0 t15 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_0an stp1_0 cb1 stp0_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_0ap stp1_0 code1 stp0_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_0bn stp1_0 code1 stp0_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_0bp stp1_0 cb1 stp0_1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_1an stp1_1 cb1 stp0_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_1ap stp1_1 code1 stp0_2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_1bn stp1_1 code1 stp0_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_1bp stp1_1 cb1 stp0_3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_2an stp1_2 cb1 stp0_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_2ap stp1_2 code1 stp0_4 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_2bn stp1_2 code1 stp0_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_2bp stp1_2 cb1 stp0_5 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_3an stp1_3 cb1 stp0_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_3ap stp1_3 code1 stp0_6 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_3bn stp1_3 code1 stp0_7 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_3bp stp1_3 cb1 stp0_7 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp2_0an stp2_0 cb2 stp1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp2_0ap stp2_0 code2 stp1_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp2_0bn stp2_0 code2 stp1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp2_0bp stp2_0 cb2 stp1_1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp2_1an stp2_1 cb2 stp1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp2_1ap stp2_1 code2 stp1_2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp2_1bn stp2_1 code2 stp1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp2_1bp stp2_1 cb2 stp1_3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp3_0an vdstop cb3 stp2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp3_0ap vdstop code3 stp2_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp3_0bn vdstop code3 stp2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp3_0bp vdstop cb3 stp2_1 vdd sg13_lv_pmos w=0.6u l=0.13u

* start tree on the complement bits, tap 15 - code
* sta tree
xmsta0_0an sta0_0 code0 t0 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_0ap sta0_0 cb0 t0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_0bn sta0_0 cb0 t1 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_0bp sta0_0 code0 t1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_1an sta0_1 code0 t2 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_1ap sta0_1 cb0 t2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_1bn sta0_1 cb0 t3 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_1bp sta0_1 code0 t3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_2an sta0_2 code0 t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_2ap sta0_2 cb0 t4 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_2bn sta0_2 cb0 t5 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_2bp sta0_2 code0 t5 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_3an sta0_3 code0 t6 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_3ap sta0_3 cb0 t6 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_3bn sta0_3 cb0 t7 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_3bp sta0_3 code0 t7 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_4an sta0_4 code0 t8 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_4ap sta0_4 cb0 t8 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_4bn sta0_4 cb0 t9 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_4bp sta0_4 code0 t9 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_5an sta0_5 code0 t10 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_5ap sta0_5 cb0 t10 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_5bn sta0_5 cb0 t11 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_5bp sta0_5 code0 t11 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_6an sta0_6 code0 t12 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_6ap sta0_6 cb0 t12 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_6bn sta0_6 cb0 t13 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_6bp sta0_6 code0 t13 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_7an sta0_7 code0 t14 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_7ap sta0_7 cb0 t14 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_7bn sta0_7 cb0 t15 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_7bp sta0_7 code0 t15 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_0an sta1_0 code1 sta0_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_0ap sta1_0 cb1 sta0_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_0bn sta1_0 cb1 sta0_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_0bp sta1_0 code1 sta0_1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_1an sta1_1 code1 sta0_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_1ap sta1_1 cb1 sta0_2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_1bn sta1_1 cb1 sta0_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_1bp sta1_1 code1 sta0_3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_2an sta1_2 code1 sta0_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_2ap sta1_2 cb1 sta0_4 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_2bn sta1_2 cb1 sta0_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_2bp sta1_2 code1 sta0_5 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_3an sta1_3 code1 sta0_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_3ap sta1_3 cb1 sta0_6 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_3bn sta1_3 cb1 sta0_7 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_3bp sta1_3 code1 sta0_7 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta2_0an sta2_0 code2 sta1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta2_0ap sta2_0 cb2 sta1_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta2_0bn sta2_0 cb2 sta1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta2_0bp sta2_0 code2 sta1_1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta2_1an sta2_1 code2 sta1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta2_1ap sta2_1 cb2 sta1_2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta2_1bn sta2_1 cb2 sta1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta2_1bp sta2_1 code2 sta1_3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta3_0an vdstart code3 sta2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta3_0ap vdstart cb3 sta2_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta3_0bn vdstart cb3 sta2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta3_0bp vdstart code3 sta2_1 vdd sg13_lv_pmos w=0.6u l=0.13u

.ends tig_dac
