tig floor: stage delay of the array, biased from tig_bias and with every starving gate at its rail

.param iscale=1
* iscale steps iref from 0.25 to 4 times its corner value; figures are named by percent
.csparam vh={vdd/2}

vdd vdd 0 {vdd}
iref vdd iref {iref*iscale}
riref vdd iref 20meg
ciref iref 0 1p
vcoarse coarse 0 0
vfire fire 0 {vdd}

* one trigger with 50 ps edges through 200 ohm
vtrig trigsrc 0 pulse(0 {vdd} 1n 50p 50p 2.5n 10n)
rtrig trigsrc trig 200

xbias vdd 0 iref coarse vbnf vbpf vbns vbps vdacf vdacs tig_bias

* biased array, injecting at tile 0, no tap selected
xtb vdd 0 trig fire vbnf vbpf tbb flb0 flbb0 enb winb tig_trigbuf
xab vdd 0 tbb flb0 flbb0 vbnf vbpf vbns vbps bab bbb vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tig_array

* the same array with every starving gate at its rail
xtr vdd 0 trig fire vdd 0 tbr flr flbr enr winr tig_trigbuf
xar vdd 0 tbr flr flbr vdd 0 vdd 0 bar bbr vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tig_array

.tran 10p 5n

.control
set num_threads=1
save trig xab.f1 xab.f5 xab.s1 xab.s5 xar.f1 xar.f5 xar.s1 xar.s5

* stage delay averaged over tiles 2 to 5, each between real neighbours
let pct = 25
foreach s 0.25 0.5 1 2 4
  alterparam iscale=$s
  reset
  run
  meas tran tf trig v(xab.f1) val=vh rise=1 targ v(xab.f5) val=vh rise=1
  meas tran ts trig v(xab.s1) val=vh rise=1 targ v(xab.s5) val=vh rise=1
  let tf_ps = tf * 1e12 / 4
  let ts_ps = ts * 1e12 / 4
  let unit_ps = ts_ps - tf_ps
  echo "stage_fast_ps_iref_$&pct = $&tf_ps"
  echo "stage_slow_ps_iref_$&pct = $&ts_ps"
  echo "unit_ps_iref_$&pct = $&unit_ps"
  if pct = 100
    meas tran rf trig v(xar.f1) val=vh rise=1 targ v(xar.f5) val=vh rise=1
    meas tran rs trig v(xar.s1) val=vh rise=1 targ v(xar.s5) val=vh rise=1
    let rf_ps = rf * 1e12 / 4
    let rs_ps = rs * 1e12 / 4
    let margin = tf_ps / rf_ps
    echo "floor_fast_ps = $&rf_ps"
    echo "floor_slow_ps = $&rs_ps"
    echo "fast_over_floor = $&margin"
  end
  let pct = pct * 2
end
.endc
.end
