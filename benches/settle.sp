tig settle: dac and both dither stages, pulsed on every trigger, through a one-code step

.include $ROOT/circuits/tig_core.spice
.param range=0

vdd vdd 0 {vdd}
iref vdd iref {iref}
riref vdd iref 20meg
ciref iref 0 1p
vrange coarse 0 {range*vdd}

* code 14 steps to 15 0.6 ns ahead of the input edge at 45 ns; tap 15 lies nearest
* the slow end of the string, where the stop stage settles slowest
vc0 c0 0 pwl(0 0 44.4n 0 44.45n {vdd})
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}

* both stages see a bus edge every 5 ns, as on fired triggers
vin in 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)

xbias vdd 0 iref coarse vbnf vbpf vbns vbps vdacf vdacs tig_bias
xdac vdd 0 vdacf vdacs c0 c1 c2 c3 vdstop vdstart tig_dac
xvcdstart vdd 0 in dla vdstart coarse tig_vcd
xvcdstop vdd 0 in dlb vdstop coarse tig_vcd

* output buffers and wire loads as in tig_core, enabled throughout
ven en 0 {vdd}
xoutstart vdd 0 dla en start tig_outbuf
xoutstop vdd 0 dlb en stop tig_outbuf
cwdla dla 0 5f
cwdlb dlb 0 5f
cwvds vdstop 0 5f
cwvdt vdstart 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save in dla dlb
foreach r 0 1
  alterparam range=$r
  reset
  tran 10p 145n
  if $r = 0
    wrdata settle_fine.dat in dla dlb
  else
    wrdata settle_coarse.dat in dla dlb
  end
end
.endc
.end
