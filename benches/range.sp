tig range: line bias settling after a range change, both directions

.param from=0
.csparam vh={vdd/2}

vdd vdd 0 {vdd}
iref vdd iref {iref}
riref vdd iref 20meg
ciref iref 0 1p

* range pin steps at 10 ns with a 50 ps edge through 1 kohm
vrange rangesrc 0 pwl(0 {from*vdd} 10n {from*vdd} 10.05n {(1-from)*vdd})
rrange rangesrc coarse 1k
vtrig trig 0 0
vfire fire 0 0

* the bias with its real loads: the array's line devices and the dither stages
xtrig vdd 0 trig fire vbnf vbpf tb flb en win tig_trigbuf
xbias vdd 0 iref coarse vbnf vbpf vbns vbps vdacf vdacs tig_bias
xarray vdd 0 tb flb vbnf vbpf vbns vbps busa busb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tig_array
xvcda vdd 0 busa dla vdacf vbpf vbpf vbnf tig_vcd
xvcdb vdd 0 busb dlb vdacs vbpf vbps vbnf tig_vcd

* sense copies of a line footer on each line's bias, drain held at vdd/2
xsf sf vbnf 0 0 sg13_lv_nmos w=6u l=1u
xss ss vbns 0 0 sg13_lv_nmos w=6u l=1u
vsf vdd2 sf 0
vss vdd2 ss 0
vhalf vdd2 0 {vdd/2}

.tran 100p 260n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach f 0 1
  alterparam from=$f
  reset
  run
  let coarse = v(coarse)
  let i_fast = i(vsf)
  let i_slow = i(vss)
  if $f = 0
    wrdata bias_to_coarse.dat coarse i_fast i_slow
  else
    wrdata bias_to_fine.dat coarse i_fast i_slow
  end
end
.endc
.end
