tig floor: one tile between its real neighbours, biased and with starving gates at the rails

.include $ROOT/circuits/tig_tile.spice
.include $ROOT/circuits/tig_bias.spice
.param iscale=1
* iscale steps iref from 0.25 to 4 times its corner value; figures are named by percent
.csparam vh={vdd/2}

vdd vdd 0 {vdd}
iref vdd iref {iref*iscale}
riref vdd iref 10meg
vcoarse coarse 0 0

* trigger with 50 ps edges through a 200 ohm source, buffered onto the bus
vtrig trig 0 pulse(0 {vdd} 0.5n 50p 50p 2.5n 5n)
rtrig trig trigr 200
xtbn tbi trigr 0 0 sg13_lv_nmos w=1u l=0.13u
xtbp tbi trigr vdd vdd sg13_lv_pmos w=2u l=0.13u
xtbn2 flb tbi 0 0 sg13_lv_nmos w=1u l=0.13u
xtbp2 flb tbi vdd vdd sg13_lv_pmos w=2u l=0.13u
xtbn3 tb flb 0 0 sg13_lv_nmos w=2u l=0.13u
xtbp3 tb flb vdd vdd sg13_lv_pmos w=4u l=0.13u

xbias vdd 0 iref coarse vbnf vbpf vbns vbps vdacf vdacs tig_bias

* biased chain: injector, neighbour, tile under test, neighbour, load
xb0 vdd 0 0 0 b0f b0s tb vdd 0 0 flb vbnf vbpf vbns vbps ba bb tig_tile
xb1 vdd 0 b0f b0s b1f b1s tb 0 0 0 flb vbnf vbpf vbns vbps ba bb tig_tile
xb2 vdd 0 b1f b1s b2f b2s tb 0 0 0 flb vbnf vbpf vbns vbps ba bb tig_tile
xb3 vdd 0 b2f b2s b3f b3s tb 0 0 0 flb vbnf vbpf vbns vbps ba bb tig_tile
xb4 vdd 0 b3f b3s b4f b4s tb 0 0 0 flb vbnf vbpf vbns vbps ba bb tig_tile
cba ba 0 30f
cbb bb 0 30f

* the same chain with every starving gate at its rail
xr0 vdd 0 0 0 r0f r0s tb vdd 0 0 flb vdd 0 vdd 0 ra rb tig_tile
xr1 vdd 0 r0f r0s r1f r1s tb 0 0 0 flb vdd 0 vdd 0 ra rb tig_tile
xr2 vdd 0 r1f r1s r2f r2s tb 0 0 0 flb vdd 0 vdd 0 ra rb tig_tile
xr3 vdd 0 r2f r2s r3f r3s tb 0 0 0 flb vdd 0 vdd 0 ra rb tig_tile
xr4 vdd 0 r3f r3s r4f r4s tb 0 0 0 flb vdd 0 vdd 0 ra rb tig_tile
cra ra 0 30f
crb rb 0 30f

.tran 5p 3n

.control
set num_threads=1
option method=gear reltol=1e-4
let pct = 25
foreach s 0.25 0.5 1 2 4
  alterparam iscale=$s
  reset
  run
  meas tran tf trig v(b1f) val=vh rise=1 targ v(b2f) val=vh rise=1
  meas tran ts trig v(b1s) val=vh rise=1 targ v(b2s) val=vh rise=1
  let tf_ps = tf*1e12
  let ts_ps = ts*1e12
  echo "stage_fast_ps_iref_$&pct = $&tf_ps"
  echo "stage_slow_ps_iref_$&pct = $&ts_ps"
  let pct = pct * 2
end
meas tran rf trig v(r1f) val=vh rise=1 targ v(r2f) val=vh rise=1
meas tran rs trig v(r1s) val=vh rise=1 targ v(r2s) val=vh rise=1
let rf_ps = rf*1e12
let rs_ps = rs*1e12
echo "floor_fast_ps = $&rf_ps"
echo "floor_slow_ps = $&rs_ps"
.endc
.end
