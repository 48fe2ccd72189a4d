* tig_bias: range-select mirror from iref for both lines and both dac ends

.subckt tig_bias vdd vss iref coarse vbnf vbpf vbns vbps vdacf vdacs

* reference diode, 10 uA from the pin
* unit fingers of 1u/2u set the range ratio
xmref1 iref iref vss vss sg13_lv_nmos w=1u l=2u
xmref2 iref iref vss vss sg13_lv_nmos w=1u l=2u
xmref3 iref iref vss vss sg13_lv_nmos w=1u l=2u
xmref4 iref iref vss vss sg13_lv_nmos w=1u l=2u

* fast line, 20 uA into diodes at 1/9 of a line header and footer
xmfm1 vbpf iref vss vss sg13_lv_nmos w=1u l=2u
xmfm2 vbpf iref vss vss sg13_lv_nmos w=1u l=2u
xmfm3 vbpf iref vss vss sg13_lv_nmos w=1u l=2u
xmfm4 vbpf iref vss vss sg13_lv_nmos w=1u l=2u
xmfm5 vbpf iref vss vss sg13_lv_nmos w=1u l=2u
xmfm6 vbpf iref vss vss sg13_lv_nmos w=1u l=2u
xmfm7 vbpf iref vss vss sg13_lv_nmos w=1u l=2u
xmfm8 vbpf iref vss vss sg13_lv_nmos w=1u l=2u
xmfpd vbpf vbpf vdd vdd sg13_lv_pmos w=2u l=0.5u
xmfpm vbnf vbpf vdd vdd sg13_lv_pmos w=2u l=0.5u
xmfnd vbnf vbnf vss vss sg13_lv_nmos w=1u l=1u

* slow line, four base fingers and two more in the fine range
* its diodes at 0.926u set 0.54 of the fast line current in coarse and 0.81
* in fine, for 40 and 11 ps from a delay slope of about 47 ps times
* (1/ratio - 1) measured on the array
xmsm1 vbps iref vss vss sg13_lv_nmos w=1u l=2u
xmsm2 vbps iref vss vss sg13_lv_nmos w=1u l=2u
xmsm3 vbps iref vss vss sg13_lv_nmos w=1u l=2u
xmsm4 vbps iref vss vss sg13_lv_nmos w=1u l=2u
xmsx1 sx iref vss vss sg13_lv_nmos w=1u l=2u
xmsx2 sx iref vss vss sg13_lv_nmos w=1u l=2u

* range switch, wide so that it drops only a few mV
xmrsw vbps fine sx vss sg13_lv_nmos w=4u l=0.13u
xmrin fine coarse vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrip fine coarse vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xmspd vbps vbps vdd vdd sg13_lv_pmos w=1.85u l=0.5u
xmspm vbns vbps vdd vdd sg13_lv_pmos w=1.85u l=0.5u
xmsnd vbns vbns vss vss sg13_lv_nmos w=0.926u l=1u

* dac ends, replicas of the tig_vcd footer (2.25u/0.25u) at a sixth of each line current
xmdfm vdacf vbpf vdd vdd sg13_lv_pmos w=3u l=0.5u
xmdfd vdacf vdacf vss vss sg13_lv_nmos w=0.375u l=0.25u
xmdsm vdacs vbps vdd vdd sg13_lv_pmos w=3u l=0.5u
xmdsd vdacs vdacs vss vss sg13_lv_nmos w=0.375u l=0.25u

* decoupling against the kick of the line devices
xcbnf vss vbnf vss vss sg13_lv_nmos w=10u l=2u
xcbns vss vbns vss vss sg13_lv_nmos w=10u l=2u
xcbpf vdd vbpf vdd vdd sg13_lv_pmos w=10u l=2u
xcbps vdd vbps vdd vdd sg13_lv_pmos w=10u l=2u

.ends tig_bias
