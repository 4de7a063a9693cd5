vdet trip points over mismatch
.include header.spice
.include ../../spice/vdet.spice

* mismatch draws on, process spread off
.param MC_MM_SWITCH=1

* EN with VDD under the trip, then 1 mV/us through each trip
vdd VDD 0 pwl 0 1.80 1u 1.80 2u 1.835 62u 1.895 63u 1.865 123u 1.805
ven en_ctl 0 pwl 0 0 0.1u 0 0.101u 1
ben EN 0 v=v(VDD)*v(en_ctl)

vref ref_src 0 1.2
rref ref_src VREF 2k
cload HIGH 0 10f

xdet VDD 0 VREF EN HIGH vdet

.control
set num_threads=1
let samples = 50
let index = 0
let rise = vector(samples)
let fall = vector(samples)

* One fixed seed for each sample. The setseed command is used because setting
* rndseed before reset does not repeat the draws from run to run, and seeds
* start at 1 because setseed 0 does not repeat either.
dowhile index < samples
  let seed = index + 1
  setseed $&seed
  reset
  save VDD HIGH
  tran 10n 123u 0 50n
  meas tran t_rise when v(HIGH)=0.9 rise=1 from=2u to=62u
  meas tran t_fall when v(HIGH)=0.9 fall=1 from=63u to=123u
  meas tran v_rise find v(VDD) at=t_rise
  meas tran v_fall find v(VDD) at=t_fall
  let rise[index] = v_rise
  let fall[index] = v_fall
  let index = index + 1
  echo "sample $&index of $&samples: rising $&v_rise V, falling $&v_fall V"
  destroy all
end

let hysteresis = rise - fall
let rise_mean_v = mean(rise)
let rise_sigma_mv = sqrt(mean((rise - rise_mean_v)^2))*1000
let rise_min_v = vecmin(rise)
let rise_max_v = vecmax(rise)
let fall_mean_v = mean(fall)
let hysteresis_min_mv = vecmin(hysteresis)*1000
print rise_mean_v rise_sigma_mv rise_min_v rise_max_v fall_mean_v hysteresis_min_mv
.endc
.end
