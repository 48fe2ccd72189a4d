* tig_bias: range-select mirror from iref for both lines and both dac ends

.subckt tig_bias vdd vss iref coarse vbnf vbpf vbns vbps vdacf vdacs

* reference, five units at 2 uA
* every nmos mirror unit is 4u/20u: the long channel keeps the kit's 2 nm length error
* and the output conductance small, and the area sets the line current ratio
xmr1 iref iref vss vss sg13_lv_nmos w=4u l=20u
xmr2 iref iref vss vss sg13_lv_nmos w=4u l=20u
xmr3 iref iref vss vss sg13_lv_nmos w=4u l=20u
xmr4 iref iref vss vss sg13_lv_nmos w=4u l=20u
xmr5 iref iref vss vss sg13_lv_nmos w=4u l=20u

* fast line, six units
xmf1 vbpf iref vss vss sg13_lv_nmos w=4u l=20u
xmf2 vbpf iref vss vss sg13_lv_nmos w=4u l=20u
xmf3 vbpf iref vss vss sg13_lv_nmos w=4u l=20u
xmf4 vbpf iref vss vss sg13_lv_nmos w=4u l=20u
xmf5 vbpf iref vss vss sg13_lv_nmos w=4u l=20u
xmf6 vbpf iref vss vss sg13_lv_nmos w=4u l=20u

* slow line, four base fingers and two more in the fine range
xms1 vbps iref vss vss sg13_lv_nmos w=3.07u l=20u
xms2 vbps iref vss vss sg13_lv_nmos w=3.07u l=20u
xms3 vbps iref vss vss sg13_lv_nmos w=3.07u l=20u
xms4 vbps iref vss vss sg13_lv_nmos w=3.07u l=20u
xmsx1 sx iref vss vss sg13_lv_nmos w=3.455u l=20u
xmsx2 sx iref vss vss sg13_lv_nmos w=3.455u l=20u
xmsw vbps fine sx vss sg13_lv_nmos w=2u l=0.13u

* range select
xmrn fine coarse vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrp fine coarse vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* header diodes, 8.3u/10u pairs
xdpf1 vbpf vbpf vdd vdd sg13_lv_pmos w=8.3u l=10u
xdpf2 vbpf vbpf vdd vdd sg13_lv_pmos w=8.3u l=10u
xdps1 vbps vbps vdd vdd sg13_lv_pmos w=8.3u l=10u
xdps2 vbps vbps vdd vdd sg13_lv_pmos w=8.3u l=10u

* footer branch mirrors
xmpf1 vbnf vbpf vdd vdd sg13_lv_pmos w=8.3u l=10u
xmpf2 vbnf vbpf vdd vdd sg13_lv_pmos w=8.3u l=10u
xmps1 vbns vbps vdd vdd sg13_lv_pmos w=8.3u l=10u
xmps2 vbns vbps vdd vdd sg13_lv_pmos w=8.3u l=10u

* footer diodes, four 2u devices in series
* a stack of short devices keeps the footer's threshold, so the line ratio holds over
* the corners, and a single 2u device in tig_vcd follows it
xdnf1 vbnf vbnf nf1 vss sg13_lv_nmos w=3.65u l=2u
xdnf2 nf1 vbnf nf2 vss sg13_lv_nmos w=3.65u l=2u
xdnf3 nf2 vbnf nf3 vss sg13_lv_nmos w=3.65u l=2u
xdnf4 nf3 vbnf vss vss sg13_lv_nmos w=3.65u l=2u
xdns1 vbns vbns ns1 vss sg13_lv_nmos w=3.65u l=2u
xdns2 ns1 vbns ns2 vss sg13_lv_nmos w=3.65u l=2u
xdns3 ns2 vbns ns3 vss sg13_lv_nmos w=3.65u l=2u
xdns4 ns3 vbns vss vss sg13_lv_nmos w=3.65u l=2u

* dac ends, a copy of each line's mirror into a replica diode of its own
* the replicas are 2u stacks, so that the single 1u input device of tig_vcd
* follows them over the corners
xmdf1 vdacf iref vss vss sg13_lv_nmos w=4u l=20u
xmdf2 vdacf iref vss vss sg13_lv_nmos w=4u l=20u
xmdf3 vdacf iref vss vss sg13_lv_nmos w=4u l=20u
xmdf4 vdacf iref vss vss sg13_lv_nmos w=4u l=20u
xmdf5 vdacf iref vss vss sg13_lv_nmos w=4u l=20u
xmdf6 vdacf iref vss vss sg13_lv_nmos w=4u l=20u
xmds1 vdacs iref vss vss sg13_lv_nmos w=3.07u l=20u
xmds2 vdacs iref vss vss sg13_lv_nmos w=3.07u l=20u
xmds3 vdacs iref vss vss sg13_lv_nmos w=3.07u l=20u
xmds4 vdacs iref vss vss sg13_lv_nmos w=3.07u l=20u
xmdsx1 dx iref vss vss sg13_lv_nmos w=3.455u l=20u
xmdsx2 dx iref vss vss sg13_lv_nmos w=3.455u l=20u
xmdsw vdacs fine dx vss sg13_lv_nmos w=2u l=0.13u
xddf1 df1 vdacf vdd vdd sg13_lv_pmos w=8u l=2u
xddf2 vdacf vdacf df1 vdd sg13_lv_pmos w=8u l=2u
xddf3 df3 vdacf vdd vdd sg13_lv_pmos w=8u l=2u
xddf4 vdacf vdacf df3 vdd sg13_lv_pmos w=8u l=2u
xddf5 df5 vdacf vdd vdd sg13_lv_pmos w=8u l=2u
xddf6 vdacf vdacf df5 vdd sg13_lv_pmos w=8u l=2u
xdds1 ds1 vdacs vdd vdd sg13_lv_pmos w=8u l=2u
xdds2 vdacs vdacs ds1 vdd sg13_lv_pmos w=8u l=2u
xdds3 ds3 vdacs vdd vdd sg13_lv_pmos w=8u l=2u
xdds4 vdacs vdacs ds3 vdd sg13_lv_pmos w=8u l=2u
xdds5 ds5 vdacs vdd vdd sg13_lv_pmos w=8u l=2u
xdds6 vdacs vdacs ds5 vdd sg13_lv_pmos w=8u l=2u

.ends tig_bias
