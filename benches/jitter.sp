tig jitter: noise of a starved line transition at its trip point, accumulated to the last tap

* an estimate from .noise, since ngspice has no periodic noise analysis and its
* devices are silent in transient: sigma_t = sigma_v / slope for one transition,
* and a k = 8 interval holds 15 independent transitions on each line
.include $ROOT/circuits/tig_tile.spice
.csparam vh={vdd/2}
.param vin=0.6

vdd vdd 0 {vdd}
iref vdd iref {iref}
riref vdd iref 20meg
ciref iref 0 1p
vrange coarse 0 0
* window held open so that the flush is off
vtrig trig 0 {vdd}
vfire fire 0 0

xtrig vdd 0 trig fire vbnf vbpf tb flb en win tig_trigbuf
xbias vdd 0 iref coarse vbnf vbpf vbns vbps vdacf vdacs tig_bias

* tile under test between real neighbours, its fast line input held at the trip point
vin fin 0 dc {vin} ac 0 pulse(0 {vdd} 100p 100p 100p 1n 2n)
xprev vdd 0 0 0 pf ps tb 0 0 0 flb vbnf vbpf vbns vbps busa busb tig_tile
xdut vdd 0 fin ps df ds tb 0 0 0 flb vbnf vbpf vbns vbps busa busb tig_tile
xnext vdd 0 df ds nf ns tb 0 0 0 flb vbnf vbpf vbns vbps busa busb tig_tile

.control
set num_threads=1

* trip point of x1: the input that puts its output at vdd/2
dc vin 0 1.2 0.002
meas dc vtrip when v(xdut.fn1)=vh fall=1
alterparam vin=$&vtrip
reset

* output noise at the trip point, integrated to 100 GHz
noise v(xdut.fn1) vin dec 20 1meg 100g
setplot noise2
let sigma_v = sqrt(onoise_total)
setplot dc1

* slope of the starved transition at vdd/2
tran 1p 1.5n
meas tran tcross when v(xdut.fn1)=vh fall=1
let before = tcross - 2e-12
let after = tcross + 2e-12
meas tran vbefore find v(xdut.fn1) at=$&before
meas tran vafter find v(xdut.fn1) at=$&after
let slope = (vafter - vbefore) / 4e-12
let sigma_t = noise2.sigma_v / abs(slope)
let last_tap = sqrt(30) * sigma_t * 1e12
echo "last_tap_fine_ps = $&last_tap"
.endc
.end
