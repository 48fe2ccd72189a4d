* tig_dac: rppd string between the two replica ends, two 16-way gate trees

.subckt tig_dac vdd vss vdacf vdacs code0 code1 code2 code3 vdstop vdstart

* code complements
xmc0n cb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmc0p cb0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmc1n cb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmc1p cb1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmc2n cb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmc2p cb2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmc3n cb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmc3p cb3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* string of 32 equal segments, fast end first
* the half segments beside taps 0 and 15 are two segments in parallel, so tap c sits
* (8.5 + c)/32 of the way from the fast end
xrf1 vdacf e1 vss rppd w=0.5u l=15u
xrf2 e1 e2 vss rppd w=0.5u l=15u
xrf3 e2 e3 vss rppd w=0.5u l=15u
xrf4 e3 e4 vss rppd w=0.5u l=15u
xrf5 e4 e5 vss rppd w=0.5u l=15u
xrf6 e5 e6 vss rppd w=0.5u l=15u
xrf7 e6 e7 vss rppd w=0.5u l=15u
xrf8 e7 e8 vss rppd w=0.5u l=15u
xrfh1 e8 t0 vss rppd w=0.5u l=15u
xrfh2 e8 t0 vss rppd w=0.5u l=15u
xrt1 t0 t1 vss rppd w=0.5u l=15u
xrt2 t1 t2 vss rppd w=0.5u l=15u
xrt3 t2 t3 vss rppd w=0.5u l=15u
xrt4 t3 t4 vss rppd w=0.5u l=15u
xrt5 t4 t5 vss rppd w=0.5u l=15u
xrt6 t5 t6 vss rppd w=0.5u l=15u
xrt7 t6 t7 vss rppd w=0.5u l=15u
xrt8 t7 t8 vss rppd w=0.5u l=15u
xrt9 t8 t9 vss rppd w=0.5u l=15u
xrt10 t9 t10 vss rppd w=0.5u l=15u
xrt11 t10 t11 vss rppd w=0.5u l=15u
xrt12 t11 t12 vss rppd w=0.5u l=15u
xrt13 t12 t13 vss rppd w=0.5u l=15u
xrt14 t13 t14 vss rppd w=0.5u l=15u
xrt15 t14 t15 vss rppd w=0.5u l=15u
xrsh1 t15 s8 vss rppd w=0.5u l=15u
xrsh2 t15 s8 vss rppd w=0.5u l=15u
xrs1 s8 s7 vss rppd w=0.5u l=15u
xrs2 s7 s6 vss rppd w=0.5u l=15u
xrs3 s6 s5 vss rppd w=0.5u l=15u
xrs4 s5 s4 vss rppd w=0.5u l=15u
xrs5 s4 s3 vss rppd w=0.5u l=15u
xrs6 s3 s2 vss rppd w=0.5u l=15u
xrs7 s2 s1 vss rppd w=0.5u l=15u
xrs8 s1 vdacs vss rppd w=0.5u l=15u

* stop tree, tap code
xmstp0_0ln stp0_0 cb0 t0 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_0lp stp0_0 code0 t0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_0hn stp0_0 code0 t1 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_0hp stp0_0 cb0 t1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_1ln stp0_1 cb0 t2 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_1lp stp0_1 code0 t2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_1hn stp0_1 code0 t3 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_1hp stp0_1 cb0 t3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_2ln stp0_2 cb0 t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_2lp stp0_2 code0 t4 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_2hn stp0_2 code0 t5 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_2hp stp0_2 cb0 t5 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_3ln stp0_3 cb0 t6 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_3lp stp0_3 code0 t6 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_3hn stp0_3 code0 t7 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_3hp stp0_3 cb0 t7 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_4ln stp0_4 cb0 t8 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_4lp stp0_4 code0 t8 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_4hn stp0_4 code0 t9 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_4hp stp0_4 cb0 t9 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_5ln stp0_5 cb0 t10 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_5lp stp0_5 code0 t10 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_5hn stp0_5 code0 t11 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_5hp stp0_5 cb0 t11 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_6ln stp0_6 cb0 t12 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_6lp stp0_6 code0 t12 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_6hn stp0_6 code0 t13 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_6hp stp0_6 cb0 t13 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_7ln stp0_7 cb0 t14 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_7lp stp0_7 code0 t14 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp0_7hn stp0_7 code0 t15 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp0_7hp stp0_7 cb0 t15 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_0ln stp1_0 cb1 stp0_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_0lp stp1_0 code1 stp0_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_0hn stp1_0 code1 stp0_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_0hp stp1_0 cb1 stp0_1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_1ln stp1_1 cb1 stp0_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_1lp stp1_1 code1 stp0_2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_1hn stp1_1 code1 stp0_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_1hp stp1_1 cb1 stp0_3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_2ln stp1_2 cb1 stp0_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_2lp stp1_2 code1 stp0_4 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_2hn stp1_2 code1 stp0_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_2hp stp1_2 cb1 stp0_5 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_3ln stp1_3 cb1 stp0_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_3lp stp1_3 code1 stp0_6 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp1_3hn stp1_3 code1 stp0_7 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp1_3hp stp1_3 cb1 stp0_7 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp2_0ln stp2_0 cb2 stp1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp2_0lp stp2_0 code2 stp1_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp2_0hn stp2_0 code2 stp1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp2_0hp stp2_0 cb2 stp1_1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp2_1ln stp2_1 cb2 stp1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp2_1lp stp2_1 code2 stp1_2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp2_1hn stp2_1 code2 stp1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp2_1hp stp2_1 cb2 stp1_3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp3_0ln vdstop cb3 stp2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp3_0lp vdstop code3 stp2_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmstp3_0hn vdstop code3 stp2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmstp3_0hp vdstop cb3 stp2_1 vdd sg13_lv_pmos w=0.6u l=0.13u

* start tree on the complement bits, tap 15 - code
xmsta0_0ln sta0_0 code0 t0 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_0lp sta0_0 cb0 t0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_0hn sta0_0 cb0 t1 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_0hp sta0_0 code0 t1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_1ln sta0_1 code0 t2 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_1lp sta0_1 cb0 t2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_1hn sta0_1 cb0 t3 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_1hp sta0_1 code0 t3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_2ln sta0_2 code0 t4 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_2lp sta0_2 cb0 t4 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_2hn sta0_2 cb0 t5 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_2hp sta0_2 code0 t5 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_3ln sta0_3 code0 t6 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_3lp sta0_3 cb0 t6 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_3hn sta0_3 cb0 t7 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_3hp sta0_3 code0 t7 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_4ln sta0_4 code0 t8 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_4lp sta0_4 cb0 t8 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_4hn sta0_4 cb0 t9 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_4hp sta0_4 code0 t9 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_5ln sta0_5 code0 t10 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_5lp sta0_5 cb0 t10 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_5hn sta0_5 cb0 t11 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_5hp sta0_5 code0 t11 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_6ln sta0_6 code0 t12 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_6lp sta0_6 cb0 t12 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_6hn sta0_6 cb0 t13 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_6hp sta0_6 code0 t13 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_7ln sta0_7 code0 t14 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_7lp sta0_7 cb0 t14 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta0_7hn sta0_7 cb0 t15 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta0_7hp sta0_7 code0 t15 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_0ln sta1_0 code1 sta0_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_0lp sta1_0 cb1 sta0_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_0hn sta1_0 cb1 sta0_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_0hp sta1_0 code1 sta0_1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_1ln sta1_1 code1 sta0_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_1lp sta1_1 cb1 sta0_2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_1hn sta1_1 cb1 sta0_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_1hp sta1_1 code1 sta0_3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_2ln sta1_2 code1 sta0_4 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_2lp sta1_2 cb1 sta0_4 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_2hn sta1_2 cb1 sta0_5 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_2hp sta1_2 code1 sta0_5 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_3ln sta1_3 code1 sta0_6 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_3lp sta1_3 cb1 sta0_6 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta1_3hn sta1_3 cb1 sta0_7 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta1_3hp sta1_3 code1 sta0_7 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta2_0ln sta2_0 code2 sta1_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta2_0lp sta2_0 cb2 sta1_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta2_0hn sta2_0 cb2 sta1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta2_0hp sta2_0 code2 sta1_1 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta2_1ln sta2_1 code2 sta1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta2_1lp sta2_1 cb2 sta1_2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta2_1hn sta2_1 cb2 sta1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta2_1hp sta2_1 code2 sta1_3 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta3_0ln vdstart code3 sta2_0 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta3_0lp vdstart cb3 sta2_0 vdd sg13_lv_pmos w=0.6u l=0.13u
xmsta3_0hn vdstart cb3 sta2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xmsta3_0hp vdstart code3 sta2_1 vdd sg13_lv_pmos w=0.6u l=0.13u

.ends tig_dac
