* the deck must load the sg13g2_stdcell subcircuits and the lv MOS models
* supply must equal v(vdd, vss), because the bridge levels are fixed numbers
* ngspice neither expands $ROOT in sim_args nor keeps its case, so $ROOT must be
* replaced before ngspice reads this file
* Icarus runs once per ngspice process, so a deck can hold one instance and one transient
* each deck defines the d_cosim model seq_rtl with its own compiled start state and order

.subckt tig_seq_drive vdd vss trig rst run ramp code_in0 code_in1 code_in2 code_in3
+ fire inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7
+ tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7
+ code0 code1 code2 code3 supply=1.2

* inputs switch at supply/2 measured from vss
ain [%vd(trig vss) %vd(rst vss) %vd(run vss) %vd(ramp vss)
+ %vd(code_in0 vss) %vd(code_in1 vss) %vd(code_in2 vss) %vd(code_in3 vss)]
+ [trig_d rst_d run_d ramp_d code_in0_d code_in1_d code_in2_d code_in3_d] seq_in
.model seq_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p

aseq [trig_d rst_d run_d ramp_d code_in0_d code_in1_d code_in2_d code_in3_d]
+ [fire_d inj0_d inj1_d inj2_d inj3_d inj4_d inj5_d inj6_d inj7_d
+ tapa0_d tapa1_d tapa2_d tapa3_d tapa4_d tapa5_d tapa6_d tapa7_d
+ tapb0_d tapb1_d tapb2_d tapb3_d tapb4_d tapb5_d tapb6_d tapb7_d
+ code0_d code1_d code2_d code3_d] seq_rtl
aout [fire_d inj0_d inj1_d inj2_d inj3_d inj4_d inj5_d inj6_d inj7_d
+ tapa0_d tapa1_d tapa2_d tapa3_d tapa4_d tapa5_d tapa6_d tapa7_d
+ tapb0_d tapb1_d tapb2_d tapb3_d tapb4_d tapb5_d tapb6_d tapb7_d
+ code0_d code1_d code2_d code3_d]
+ [%vd(fire_b vss) %vd(inj0_b vss) %vd(inj1_b vss) %vd(inj2_b vss) %vd(inj3_b vss)
+ %vd(inj4_b vss) %vd(inj5_b vss) %vd(inj6_b vss) %vd(inj7_b vss)
+ %vd(tapa0_b vss) %vd(tapa1_b vss) %vd(tapa2_b vss) %vd(tapa3_b vss)
+ %vd(tapa4_b vss) %vd(tapa5_b vss) %vd(tapa6_b vss) %vd(tapa7_b vss)
+ %vd(tapb0_b vss) %vd(tapb1_b vss) %vd(tapb2_b vss) %vd(tapb3_b vss)
+ %vd(tapb4_b vss) %vd(tapb5_b vss) %vd(tapb6_b vss) %vd(tapb7_b vss)
+ %vd(code0_b vss) %vd(code1_b vss) %vd(code2_b vss) %vd(code3_b vss)] seq_out
.model seq_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=50p t_fall=50p

* output buffers
xfire fire fire_b vdd vss sg13g2_buf_2
xinj0 inj0 inj0_b vdd vss sg13g2_buf_2
xinj1 inj1 inj1_b vdd vss sg13g2_buf_2
xinj2 inj2 inj2_b vdd vss sg13g2_buf_2
xinj3 inj3 inj3_b vdd vss sg13g2_buf_2
xinj4 inj4 inj4_b vdd vss sg13g2_buf_2
xinj5 inj5 inj5_b vdd vss sg13g2_buf_2
xinj6 inj6 inj6_b vdd vss sg13g2_buf_2
xinj7 inj7 inj7_b vdd vss sg13g2_buf_2
xtapa0 tapa0 tapa0_b vdd vss sg13g2_buf_2
xtapa1 tapa1 tapa1_b vdd vss sg13g2_buf_2
xtapa2 tapa2 tapa2_b vdd vss sg13g2_buf_2
xtapa3 tapa3 tapa3_b vdd vss sg13g2_buf_2
xtapa4 tapa4 tapa4_b vdd vss sg13g2_buf_2
xtapa5 tapa5 tapa5_b vdd vss sg13g2_buf_2
xtapa6 tapa6 tapa6_b vdd vss sg13g2_buf_2
xtapa7 tapa7 tapa7_b vdd vss sg13g2_buf_2
xtapb0 tapb0 tapb0_b vdd vss sg13g2_buf_2
xtapb1 tapb1 tapb1_b vdd vss sg13g2_buf_2
xtapb2 tapb2 tapb2_b vdd vss sg13g2_buf_2
xtapb3 tapb3 tapb3_b vdd vss sg13g2_buf_2
xtapb4 tapb4 tapb4_b vdd vss sg13g2_buf_2
xtapb5 tapb5 tapb5_b vdd vss sg13g2_buf_2
xtapb6 tapb6 tapb6_b vdd vss sg13g2_buf_2
xtapb7 tapb7 tapb7_b vdd vss sg13g2_buf_2
xcode0 code0 code0_b vdd vss sg13g2_buf_2
xcode1 code1 code1_b vdd vss sg13g2_buf_2
xcode2 code2 code2_b vdd vss sg13g2_buf_2
xcode3 code3 code3_b vdd vss sg13g2_buf_2

.ends tig_seq_drive
