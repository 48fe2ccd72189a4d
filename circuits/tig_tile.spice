* tig_tile: one vernier stage, fast and slow line, with its I, A and B switches

.subckt tig_tile vdd vss fi si fo so tb inj tapa tapb flb vbnf vbpf vbns vbps busa busb

* select complements, local so that each tile loads its select lines alike
xmin_n injb inj vss vss sg13_lv_nmos w=0.3u l=0.13u
xmin_p injb inj vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xman_n tapab tapa vss vss sg13_lv_nmos w=0.3u l=0.13u
xman_p tapab tapa vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmbn_n tapbb tapb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbn_p tapbb tapb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* loop gates close only while the window is open (flb high) and the tile does not inject,
* so that the flush never fights an x1 output that still holds the last edge
xmlc1n loopb injb loopm vss sg13_lv_nmos w=0.6u l=0.13u
xmlc2n loopm flb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmlc1p loopb injb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmlc2p loopb flb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmlcin loop loopb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmlcip loop loopb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* fast line x1
* header 18u/0.5u and footer 9u/1u carry 180 uA, nine times the bias diodes, with
* 9 um2 each so that the starving devices add only about 0.3 ps to a stage's sigma
* switches 1u and 2u at minimum length keep the stage floor near 170 ps
xmf1h fh1 vbpf vdd vdd sg13_lv_pmos w=18u l=0.5u
xmf1p fn1 fi fh1 vdd sg13_lv_pmos w=2u l=0.13u
xmf1n fn1 fi ff1 vss sg13_lv_nmos w=1u l=0.13u
xmf1f ff1 vbnf vss vss sg13_lv_nmos w=9u l=1u

* fast dummy gate, equal to the tap buffer input on fo
xmfdn fnd fn1 vss vss sg13_lv_nmos w=1u l=0.13u
xmfdp fnd fn1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* fast loop gate
xmflp_n fn2 loop fn1 vss sg13_lv_nmos w=0.6u l=0.13u
xmflp_p fn2 loopb fn1 vdd sg13_lv_pmos w=1.2u l=0.13u

* fast inject gate
xmfij_n fn2 inj tb vss sg13_lv_nmos w=0.6u l=0.13u
xmfij_p fn2 injb tb vdd sg13_lv_pmos w=1.2u l=0.13u

* fast flush to the idle level while the window is closed
xmffl fn2 flb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* fast line x2
xmf2h fh2 vbpf vdd vdd sg13_lv_pmos w=18u l=0.5u
xmf2p fo fn2 fh2 vdd sg13_lv_pmos w=2u l=0.13u
xmf2n fo fn2 ff2 vss sg13_lv_nmos w=1u l=0.13u
xmf2f ff2 vbnf vss vss sg13_lv_nmos w=9u l=1u

* fast tap buffer and a gate onto the start bus
* first stage 1u/2u, not minimum: it turns the slow line edge into time, so its
* threshold mismatch is the tap path offset
xmft1n ft1 fo vss vss sg13_lv_nmos w=1u l=0.13u
xmft1p ft1 fo vdd vdd sg13_lv_pmos w=2u l=0.13u
xmft2n fa ft1 vss vss sg13_lv_nmos w=2u l=0.13u
xmft2p fa ft1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmag_n busa tapa fa vss sg13_lv_nmos w=1u l=0.13u
xmag_p busa tapab fa vdd sg13_lv_pmos w=2u l=0.13u

* slow line x1
xms1h sh1 vbps vdd vdd sg13_lv_pmos w=18u l=0.5u
xms1p sn1 si sh1 vdd sg13_lv_pmos w=2u l=0.13u
xms1n sn1 si sf1 vss sg13_lv_nmos w=1u l=0.13u
xms1f sf1 vbns vss vss sg13_lv_nmos w=9u l=1u

* slow dummy gate
xmsdn snd sn1 vss vss sg13_lv_nmos w=1u l=0.13u
xmsdp snd sn1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* slow loop gate
xmslp_n sn2 loop sn1 vss sg13_lv_nmos w=0.6u l=0.13u
xmslp_p sn2 loopb sn1 vdd sg13_lv_pmos w=1.2u l=0.13u

* slow inject gate
xmsij_n sn2 inj tb vss sg13_lv_nmos w=0.6u l=0.13u
xmsij_p sn2 injb tb vdd sg13_lv_pmos w=1.2u l=0.13u

* slow flush
xmsfl sn2 flb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* slow line x2
xms2h sh2 vbps vdd vdd sg13_lv_pmos w=18u l=0.5u
xms2p so sn2 sh2 vdd sg13_lv_pmos w=2u l=0.13u
xms2n so sn2 sf2 vss sg13_lv_nmos w=1u l=0.13u
xms2f sf2 vbns vss vss sg13_lv_nmos w=9u l=1u

* slow tap buffer and a gate onto the stop bus
xmst1n st1 so vss vss sg13_lv_nmos w=1u l=0.13u
xmst1p st1 so vdd vdd sg13_lv_pmos w=2u l=0.13u
xmst2n sb st1 vss vss sg13_lv_nmos w=2u l=0.13u
xmst2p sb st1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmbg_n busb tapb sb vss sg13_lv_nmos w=1u l=0.13u
xmbg_p busb tapbb sb vdd sg13_lv_pmos w=2u l=0.13u

.ends tig_tile
