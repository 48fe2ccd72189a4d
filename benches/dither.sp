tig dither: code ramp at k = 4 with the sequencer's blank triggers, one- and eight-code steps, k = 1 and 8 for the unit

.include $ROOT/circuits/tig_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param range=0
.param blanks=4
.csparam vh={vdd/2}

vdd vdd 0 {vdd}
iref vdd iref {iref}
riref vdd iref 20meg
ciref iref 0 1p

* 200 MHz trigger, 50 % duty, 50 ps edges, through 200 ohm
vtrig trigsrc 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)
rtrig trigsrc trig 200

* trigger m rises at 5 + 5m ns; its code, tap and fire are set 0.6 ns before, after the
* window has closed, as the sequencer sets them
* m = 0 and 1: blank at code 0
* ramp: each code 0 to 15 holds the sequencer's blank triggers, then one fired trigger at k = 4
* then two more fired triggers at code 15, settled, for the one-code step
* then code 7, an eight-code step: blanks, k = 4, k = 1, k = 8 and k = 4 again, settled
.func step() {floor((time - 4.4n) / 5n)}
.func ramp_end() {2 + 16 * (blanks + 1)}
.func ramp_slot(m) {m - 2 - (blanks + 1) * floor((m - 2) / (blanks + 1))}
.func code_at(m) {m < 2 ? 0 : (m < ramp_end() ? floor((m - 2) / (blanks + 1)) : (m < ramp_end() + 2 ? 15 : 7))}
.func fire_at(m) {m < 2 ? 0 : (m < ramp_end() ? (ramp_slot(m) == blanks ? 1 : 0) : (m < ramp_end() + 2 ? 1 : (m < ramp_end() + 2 + blanks ? 0 : (m < ramp_end() + blanks + 6 ? 1 : 0))))}
.func tap_at(m) {m == ramp_end() + blanks + 3 ? 0 : (m == ramp_end() + blanks + 4 ? 7 : 3)}
.func bit(value, b) {floor(value / 2 ** b) - 2 * floor(value / 2 ** (b + 1))}
bc0 c0src 0 v = {vdd} * bit(code_at(step()), 0)
bc1 c1src 0 v = {vdd} * bit(code_at(step()), 1)
bc2 c2src 0 v = {vdd} * bit(code_at(step()), 2)
bc3 c3src 0 v = {vdd} * bit(code_at(step()), 3)
bfire fsrc 0 v = {vdd} * fire_at(step())
bta0 t0src 0 v = tap_at(step()) == 0 ? {vdd} : 0
bta3 t3src 0 v = tap_at(step()) == 3 ? {vdd} : 0
bta7 t7src 0 v = tap_at(step()) == 7 ? {vdd} : 0

* each stepping select through 1 kohm and a kit buffer, as from the sequencer
rc0 c0src c0in 1k
rc1 c1src c1in 1k
rc2 c2src c2in 1k
rc3 c3src c3in 1k
rfire fsrc firein 1k
rt0 t0src t0in 1k
rt3 t3src t3in 1k
rt7 t7src t7in 1k
xbc0 code0 c0in vdd 0 sg13g2_buf_2
xbc1 code1 c1in vdd 0 sg13g2_buf_2
xbc2 code2 c2in vdd 0 sg13g2_buf_2
xbc3 code3 c3in vdd 0 sg13g2_buf_2
xbfire fire firein vdd 0 sg13g2_buf_2
xbt0 ta0 t0in vdd 0 sg13g2_buf_2
xbt3 ta3 t3in vdd 0 sg13g2_buf_2
xbt7 ta7 t7in vdd 0 sg13g2_buf_2

* static selects: inject at tile 0 (d = 0)
vinj injsrc 0 {vdd}
rinj injsrc injon 1k
vrange rangesrc 0 {range*vdd}
rrange rangesrc coarse 1k

xcore vdd 0 iref trig fire coarse injon 0 0 0 0 0 0 0 ta0 0 0 ta3 0 0 0 ta7 ta0 0 0 ta3 0 0 0 ta7 code0 code1 code2 code3 start stop win tig_core

* modelled tdc inputs
xtdcs qs qns start tdcd tdcr vdd 0 sg13g2_dfrbp_1
xtdcp qp qnp stop tdcd tdcr vdd 0 sg13g2_dfrbp_1
cws start 0 20f
cwp stop 0 20f
vtdcd tdcd 0 0
* the tdc flops start in reset, so that every latch of the deck has a defined state
* whatever operating point ngspice finds; the loop starts flushed because the window
* is closed while trig is low
vtdcr tdcr 0 pwl(0 0 1n 0 1.05n {vdd})

* the last trigger is number 17 blanks + 23; its stop edge leaves within 3 ns
.tran 10p {5n * (17 * blanks + 24) + 3n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save trig start stop fire code0 code1 code2 code3 ta0 ta3 ta7
foreach r 0 1
  alterparam range=$r
  reset
  run
  if $r = 0
    wrdata edges_fine.dat trig start stop fire code0 code1 code2 code3 ta0 ta3 ta7
  else
    wrdata edges_coarse.dat trig start stop fire code0 code1 code2 code3 ta0 ta3 ta7
  end
end
.endc
.end
