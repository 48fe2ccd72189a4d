tig array: the unit array alone, fine range, k = 1 then k = 8 from tile 0

.include $ROOT/circuits/tig_bias.spice
.include $ROOT/circuits/tig_trigbuf.spice
.include $ROOT/circuits/tig_vcd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vh={vdd/2}

vdd vdd 0 {vdd}
iref vdd iref {iref}
riref vdd iref 20meg
ciref iref 0 1p
vcoarse coarse 0 0

* two triggers at 200 MHz, 50 % duty, 50 ps edges, through 200 ohm
vtrig trigsrc 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
rtrig trigsrc trig 200

* selects through 1 kohm and kit buffers, as from the sequencer: inject at tile 0,
* tap at tile 0 for the first trigger (k = 1) and at tile 7 for the second (k = 8),
* switched at 6 ns while the window is closed
vinj injsrc 0 {vdd}
vfire firesrc 0 {vdd}
vk1 k1src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
vk8 k8src 0 pwl(0 0 6n 0 6.05n {vdd})
rinj injsrc injin 1k
rfire firesrc firein 1k
rk1 k1src k1in 1k
rk8 k8src k8in 1k
xbinj inj0 injin vdd 0 sg13g2_buf_2
xbfire fire firein vdd 0 sg13g2_buf_2
xbk1 tap0 k1in vdd 0 sg13g2_buf_2
xbk8 tap7 k8in vdd 0 sg13g2_buf_2

xtrig vdd 0 trig fire vbnf vbpf tb fl flb en win tig_trigbuf
xbias vdd 0 iref coarse vbnf vbpf vbns vbps vdacf vdacs tig_bias
xarray vdd 0 tb fl flb vbnf vbpf vbns vbps busa busb inj0 0 0 0 0 0 0 0 tap0 0 0 0 0 0 0 tap7 tap0 0 0 0 0 0 0 tap7 tig_array

* the dither stages as the bus loads, each at its own replica end
xvcda vdd 0 busa dla vdacf coarse tig_vcd
xvcdb vdd 0 busb dlb vdacs coarse tig_vcd
cdla dla 0 5f
cdlb dlb 0 5f

.tran 10p 10n

.control
set num_threads=1
save trig busa busb
run
meas tran start1 when v(busa)=vh rise=1
meas tran stop1 when v(busb)=vh rise=1
meas tran start8 when v(busa)=vh rise=2
meas tran stop8 when v(busb)=vh rise=2
let unit = ((stop8 - start8) - (stop1 - start1)) / 7 * 1e12
echo "unit_fine_ps = $&unit"
.endc
.end
