* tig_trigbuf: gated trigger onto the loop bus, measurement window, flush and enables

.subckt tig_trigbuf vdd vss trig fire vbnf vbpf tb fl flb en win

* window: opens at the trigger's rise and closes a fixed delay after its fall, so that
* a coarse k = 8 stop edge still leaves the loop after a 45 % high time at 200 MHz
xmi1n ti trig vss vss sg13_lv_nmos w=1.5u l=0.13u
xmi1p ti trig vdd vdd sg13_lv_pmos w=3u l=0.13u

* delay line, starved from the fast line bias so that it tracks the loop
xmd1h dh1 vbpf vdd vdd sg13_lv_pmos w=3u l=0.5u
xmd1p d1 ti dh1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmd1n d1 ti df1 vss sg13_lv_nmos w=0.5u l=0.13u
xmd1f df1 vbnf vss vss sg13_lv_nmos w=1.5u l=1u
xmd2h dh2 vbpf vdd vdd sg13_lv_pmos w=3u l=0.5u
xmd2p d2 d1 dh2 vdd sg13_lv_pmos w=1.2u l=0.13u
xmd2n d2 d1 df2 vss sg13_lv_nmos w=0.5u l=0.13u
xmd2f df2 vbnf vss vss sg13_lv_nmos w=1.5u l=1u
xmd3h dh3 vbpf vdd vdd sg13_lv_pmos w=3u l=0.5u
xmd3p d3 d2 dh3 vdd sg13_lv_pmos w=1.2u l=0.13u
xmd3n d3 d2 df3 vss sg13_lv_nmos w=0.5u l=0.13u
xmd3f df3 vbnf vss vss sg13_lv_nmos w=1.5u l=1u
xmd4h dh4 vbpf vdd vdd sg13_lv_pmos w=3u l=0.5u
xmd4p d4 d3 dh4 vdd sg13_lv_pmos w=1.2u l=0.13u
xmd4n d4 d3 df4 vss sg13_lv_nmos w=0.5u l=0.13u
xmd4f df4 vbnf vss vss sg13_lv_nmos w=1.5u l=1u
* gate loads that set the window delay near 1.2 ns at typical
xmcd1 vss d1 vss vss sg13_lv_nmos w=1u l=0.5u
xmcd2 vss d2 vss vss sg13_lv_nmos w=1u l=0.5u
xmcd3 vss d3 vss vss sg13_lv_nmos w=1u l=0.5u
xmcd4 vss d4 vss vss sg13_lv_nmos w=1u l=0.5u

* window = trig or delayed trig
xmw1n w ti wm vss sg13_lv_nmos w=2u l=0.13u
xmw2n wm d4 vss vss sg13_lv_nmos w=2u l=0.13u
xmw1p w ti vdd vdd sg13_lv_pmos w=2u l=0.13u
xmw2p w d4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xmw3n wbar w vss vss sg13_lv_nmos w=1u l=0.13u
xmw3p wbar w vdd vdd sg13_lv_pmos w=2u l=0.13u
xmw4n win wbar vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw4p win wbar vdd vdd sg13_lv_pmos w=1u l=0.13u

* flush, low while the window is closed, in every tile at once
xmf1n flb wbar vss vss sg13_lv_nmos w=2u l=0.13u
xmf1p flb wbar vdd vdd sg13_lv_pmos w=4u l=0.13u
xmf2n fl w vss vss sg13_lv_nmos w=2u l=0.13u
xmf2p fl w vdd vdd sg13_lv_pmos w=4u l=0.13u

* window and fire, inverted onto the bus
xmg1n g fire gm vss sg13_lv_nmos w=3u l=0.13u
xmg2n gm w vss vss sg13_lv_nmos w=3u l=0.13u
xmg1p g fire vdd vdd sg13_lv_pmos w=2u l=0.13u
xmg2p g w vdd vdd sg13_lv_pmos w=2u l=0.13u
xmb1n gb g vss vss sg13_lv_nmos w=2u l=0.13u
xmb1p gb g vdd vdd sg13_lv_pmos w=4u l=0.13u
* bus driver for sixteen inject gates and the bus wire
xmb2n tb gb vss vss sg13_lv_nmos w=6u l=0.13u
xmb2p tb gb vdd vdd sg13_lv_pmos w=12u l=0.13u

* output enables
xme1n en g vss vss sg13_lv_nmos w=1u l=0.13u
xme1p en g vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends tig_trigbuf
