vdet trip points, settling and supply current
.include header.spice
.include ../../spice/vdet.spice

* VDD above the trip for the first EN edge, inside the hysteresis band for the
* second, then a triangle that is slow near the trips, then the corner's supply
vdd VDD 0 pwl 0 1.95 3.5u 1.95 4.5u 1.85 8u 1.85 9u 1.78 11u 1.78
+ 15u 1.82 95u 1.90 100u 1.95 103u 1.95 108u 1.87 178u 1.80 180u 1.78
+ 182u 1.78 183u {supply} 195u {supply}

* EN follows VDD while asserted
ven en_ctl 0 pwl 0 0 0.5u 0 0.501u 1 3u 1 3.001u 0 5u 0 5.001u 1 181u 1 181.001u 0
ben EN 0 v=v(VDD)*v(en_ctl)

vref ref_src 0 1.2
rref ref_src VREF 2k

* two flip-flop inputs with their wiring
cload HIGH 0 10f

xdet VDD 0 VREF EN HIGH vdet

.control
set num_threads=1
save VDD EN HIGH i(vdd) xdet.ready xdet.tap xdet.side2
tran 5n 195u 0 20n

* settling from EN with VDD above the trip
meas tran t_high when v(HIGH)=0.975 rise=1 from=0.5u to=3u
meas tran t_ready when v(xdet.ready)=0.975 rise=1 from=0.5u to=3u
meas tran high_early max v(HIGH) from=0 to=t_high
let settle_ns = (t_high - 0.5u)*1e9
let ready_ns = (t_ready - 0.5u)*1e9

* Start with VDD inside the band. The divider has settled once its tap is
* within 1 mV of its final level, and the comparator's bias once the mirror
* node has come within 10 mV of where it stands when ready releases it.
meas tran t_ready_band when v(xdet.ready)=0.975 rise=1 from=5u to=8u
meas tran tap_end find v(xdet.tap) at=7.9u
meas tran side2_ready find v(xdet.side2) at=t_ready_band
let tap_near = tap_end - 1m
meas tran t_divider when v(xdet.tap)=tap_near rise=1 from=5u to=7.9u
let outside = (abs(v(xdet.side2) - side2_ready) gt 10m)*(time ge 5u)*(time le t_ready_band)
let t_bias = vecmax(outside*time)
let bias_ns = (t_bias - 5u)*1e9
let divider_ns = (t_divider - 5u)*1e9
print settle_ns ready_ns bias_ns divider_ns

* HIGH while it must stay low
meas tran high_enfall max v(HIGH) from=3.05u to=5u
meas tran high_band max v(HIGH) from=5u to=9u
meas tran t_rise when v(HIGH)=0.9 rise=1 from=11u to=103u
meas tran high_before max v(HIGH) from=9u to=t_rise
meas tran high_off max v(HIGH) from=181.05u to=195u
let glitch_v = high_enfall
let glitch_v = (high_band gt glitch_v)*high_band + (high_band le glitch_v)*glitch_v
let glitch_v = (high_before gt glitch_v)*high_before + (high_before le glitch_v)*glitch_v
let glitch_v = (high_off gt glitch_v)*high_off + (high_off le glitch_v)*glitch_v
print glitch_v high_early

* trips from the triangle
meas tran t_fall when v(HIGH)=0.9 fall=1 from=103u to=181u
meas tran trip_rise_v find v(VDD) at=t_rise
meas tran trip_fall_v find v(VDD) at=t_fall
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1000
print trip_rise_v trip_fall_v hysteresis_mv

* supply current, EN high below and above the trip, then EN low
meas tran idd_below avg i(vdd) from=10u to=11u
meas tran idd_above avg i(vdd) from=101.5u to=102.5u
meas tran idd_off avg i(vdd) from=193u to=195u
meas tran high_above find v(HIGH) at=102u
let idd_below_ua = -idd_below*1e6
let idd_above_ua = -idd_above*1e6
let idd_off_na = -idd_off*1e9
print idd_below_ua idd_above_ua idd_off_na high_above
.endc
.end
