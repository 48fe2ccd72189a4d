tig mismatch: one edge once round the loop in each range, every tile's lines and taps

.param range=0

vdd vdd 0 {vdd}
iref vdd iref {iref}
riref vdd iref 20meg
ciref iref 0 1p

* one trigger with 50 ps edges through 200 ohm
vtrig trigsrc 0 pulse(0 {vdd} 1n 50p 50p 3n 10n)
rtrig trigsrc trig 200

* static selects through 1 kohm: inject at tile 0, tap at tile 7
vsel injsrc 0 {vdd}
rsel injsrc injon 1k
vfire firesrc 0 {vdd}
rfire firesrc fire 1k
vrange rangesrc 0 {range*vdd}
rrange rangesrc coarse 1k

xtrig vdd 0 trig fire vbnf vbpf tb flb en win tig_trigbuf
xbias vdd 0 iref coarse vbnf vbpf vbns vbps vdacf vdacs tig_bias
xarray vdd 0 tb flb vbnf vbpf vbns vbps busa busb injon 0 0 0 0 0 0 0 0 0 0 0 0 0 0 injon 0 0 0 0 0 0 0 injon tig_array

* dither stages as the bus loads, their footers at the dac ends
xvcda vdd 0 busa dla vdacf vbpf vbpf vbnf tig_vcd
xvcdb vdd 0 busb dlb vdacs vbpf vbps vbnf tig_vcd
cdla dla 0 5f
cdlb dlb 0 5f

.tran 10p 4.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save trig xarray.f0 xarray.s0 xarray.xt0.fa xarray.xt0.sb xarray.f1 xarray.s1 xarray.xt1.fa xarray.xt1.sb xarray.f2 xarray.s2 xarray.xt2.fa xarray.xt2.sb xarray.f3 xarray.s3 xarray.xt3.fa xarray.xt3.sb xarray.f4 xarray.s4 xarray.xt4.fa xarray.xt4.sb xarray.f5 xarray.s5 xarray.xt5.fa xarray.xt5.sb xarray.f6 xarray.s6 xarray.xt6.fa xarray.xt6.sb xarray.f7 xarray.s7 xarray.xt7.fa xarray.xt7.sb
foreach r 0 1
  alterparam range=$r
  reset
  run
let fo_0 = v(xarray.f0)
let so_0 = v(xarray.s0)
let fa_0 = v(xarray.xt0.fa)
let sb_0 = v(xarray.xt0.sb)
let fo_1 = v(xarray.f1)
let so_1 = v(xarray.s1)
let fa_1 = v(xarray.xt1.fa)
let sb_1 = v(xarray.xt1.sb)
let fo_2 = v(xarray.f2)
let so_2 = v(xarray.s2)
let fa_2 = v(xarray.xt2.fa)
let sb_2 = v(xarray.xt2.sb)
let fo_3 = v(xarray.f3)
let so_3 = v(xarray.s3)
let fa_3 = v(xarray.xt3.fa)
let sb_3 = v(xarray.xt3.sb)
let fo_4 = v(xarray.f4)
let so_4 = v(xarray.s4)
let fa_4 = v(xarray.xt4.fa)
let sb_4 = v(xarray.xt4.sb)
let fo_5 = v(xarray.f5)
let so_5 = v(xarray.s5)
let fa_5 = v(xarray.xt5.fa)
let sb_5 = v(xarray.xt5.sb)
let fo_6 = v(xarray.f6)
let so_6 = v(xarray.s6)
let fa_6 = v(xarray.xt6.fa)
let sb_6 = v(xarray.xt6.sb)
let fo_7 = v(xarray.f7)
let so_7 = v(xarray.s7)
let fa_7 = v(xarray.xt7.fa)
let sb_7 = v(xarray.xt7.sb)
  let trig = v(trig)
  if $r = 0
    wrdata nodes_fine.dat trig fo_0 so_0 fa_0 sb_0 fo_1 so_1 fa_1 sb_1 fo_2 so_2 fa_2 sb_2 fo_3 so_3 fa_3 sb_3 fo_4 so_4 fa_4 sb_4 fo_5 so_5 fa_5 sb_5 fo_6 so_6 fa_6 sb_6 fo_7 so_7 fa_7 sb_7
  else
    wrdata nodes_coarse.dat trig fo_0 so_0 fa_0 sb_0 fo_1 so_1 fa_1 sb_1 fo_2 so_2 fa_2 sb_2 fo_3 so_3 fa_3 sb_3 fo_4 so_4 fa_4 sb_4 fo_5 so_5 fa_5 sb_5 fo_6 so_6 fa_6 sb_6 fo_7 so_7 fa_7 sb_7
  end
end
.endc
.end
