tig sweep: whole circuit with its sequencer and mismatch, full rotation at code 8, both ranges

.include $ROOT/circuits/tig_core.spice
.include $ROOT/benches/lib/tig_seq_drive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vh={vdd/2}

vdd vdd 0 {vdd}

* reference currents, one per core, each with its source impedance
ireff vdd ireff {iref}
rireff vdd ireff 20meg
cireff ireff 0 1p
irefc vdd irefc {iref}
rirefc vdd irefc 20meg
cirefc irefc 0 1p

* 250 MHz trigger, 50 % duty, 50 ps edges, through 200 ohm; the loop and the window
* leave 0.5 ns of quiet time at typ, and the shorter period saves a fifth of the run
vtrig trigsrc 0 pulse(0 {vdd} 5n 50p 50p 1.95n 4n)
rtrig trigsrc trig 200

* range pins
vfine fine 0 0
vcoarse coarse 0 {vdd}

* sequencer inputs through 1 kohm: one reset, code 0, then 15
* trigger n rises at 5 + 4n ns and the code is taken when its window closes;
* reset and the code change each blank eight triggers, so triggers 8 to 39 fire
* the whole rotation at code 0 and trigger 48 fires k = 8, d = 0 at code 15;
* the loop's bias creeps while triggers fire after a rest; with k innermost each k's
* four triggers are spread over the run, so the creep enters every k's mean over d alike
vrst rstsrc 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rrst rstsrc rst 1k
vrun run 0 {vdd}
vramp ramp 0 0
vcin0 cin0src 0 pwl(0 0 162n 0 162.05n {vdd})
vcin1 cin1src 0 pwl(0 0 162n 0 162.05n {vdd})
vcin2 cin2src 0 pwl(0 0 162n 0 162.05n {vdd})
vcin3 cin3src 0 pwl(0 0 162n 0 162.05n {vdd})
rcin0 cin0src cin0 1k
rcin1 cin1src cin1 1k
rcin2 cin2src cin2 1k
rcin3 cin3src cin3 1k

* sequencer in the product's order, k innermost, from k = 8, d = 0, code 0, clocked by the
* fine core's window
.model seq_rtl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/seq/sweep.vvp"]
xseq vdd 0 winf rst run ramp cin0 cin1 cin2 cin3 fire inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 code0 code1 code2 code3 tig_seq_drive supply={vdd}

* the same selects drive a fine and a coarse core
xcoref vdd 0 ireff trig fire fine inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 code0 code1 code2 code3 startf stopf winf tig_core
xcorec vdd 0 irefc trig fire coarse inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 code0 code1 code2 code3 startc stopc winc tig_core

* modelled tdc inputs: a dfrbp clock pin and 20 fF of wire on each output
xtdcsf qsf qnsf startf tdcd tdcr vdd 0 sg13g2_dfrbp_1
xtdcpf qpf qnpf stopf tdcd tdcr vdd 0 sg13g2_dfrbp_1
xtdcsc qsc qnsc startc tdcd tdcr vdd 0 sg13g2_dfrbp_1
xtdcpc qpc qnpc stopc tdcd tdcr vdd 0 sg13g2_dfrbp_1
cwsf startf 0 20f
cwpf stopf 0 20f
cwsc startc 0 20f
cwpc stopc 0 20f
vtdcd tdcd 0 0
* the tdc flops start in reset, so that every latch of the deck has a defined state
* whatever operating point ngspice finds; the loop starts flushed because the window
* is closed while trig is low
vtdcr tdcr 0 pwl(0 0 1n 0 1.05n {vdd})

* the last trigger, 48, rises at 197 ns, and the run ends as trigger 49 starts to rise
.tran 10p 201n

.control
set num_threads=1
save trig startf stopf startc stopc
run
set wr_singlescale
set wr_vecnames
wrdata edges.dat trig startf stopf startc stopc
.endc
.end
