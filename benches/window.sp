tig window: coarse k = 8 at code 15 and 45 % duty, the stop edge against the enable's close, the flush edges and the core's peak current

.include $ROOT/circuits/tig_core.spice
.csparam vh={vdd/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}

vdd vdd 0 {vdd}
iref vdd iref {iref}
riref vdd iref 20meg
ciref iref 0 1p

* 200 MHz trigger at 45 % duty, 50 ps edges, through 200 ohm; trigger 2 is measured
vtrig trigsrc 0 pulse(0 {vdd} 2n 50p 50p 2.2n 5n)
rtrig trigsrc trig 200

* static selects: inject at tile 0, both taps at tile 7, code 15, coarse range
vfire fire 0 {vdd}
vinj inj 0 {vdd}
vtap tap 0 {vdd}
vcode code 0 {vdd}
vcoarse coarse 0 {vdd}

xcore vdd 0 iref trig fire coarse inj 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tap 0 0 0 0 0 0 0 tap code code code code start stop win tig_core
cws start 0 20f
cwp stop 0 20f

.tran 10p 13n

.control
set num_threads=1
save trig start stop i(vdd) xcore.en xcore.dlb xcore.tb xcore.fl xcore.flb
run
meas tran trig_rise when v(trig)=vh rise=2
meas tran bus_rise when v(xcore.tb)=vh rise=2
meas tran stop_arrival when v(xcore.dlb)=vh rise=2
meas tran enable_close when v(xcore.en)=vh fall=2
meas tran stop_pin when v(stop)=vh rise=2
meas tran fl_low when v(xcore.fl)=v10 rise=2
meas tran fl_high when v(xcore.fl)=v90 rise=2
meas tran flb_high when v(xcore.flb)=v90 fall=2
meas tran flb_low when v(xcore.flb)=v10 fall=2
meas tran supply_min min i(vdd) from=9.3n to=11.9n
let margin = (enable_close - stop_arrival) * 1e12
let rise_to_stop = (stop_pin - trig_rise) * 1e12
let trig_to_bus = (bus_rise - trig_rise) * 1e12
let fl_rise = (fl_high - fl_low) * 1e12
let flb_fall = (flb_low - flb_high) * 1e12
let peak = -supply_min * 1e3
echo "margin_ps = $&margin"
echo "rise_to_stop_ps = $&rise_to_stop"
echo "trig_to_bus_ps = $&trig_to_bus"
echo "fl_rise_ps = $&fl_rise"
echo "flb_fall_ps = $&flb_fall"
echo "flush_peak_ma = $&peak"
.endc
.end
