fbdiv ratio over mismatch
.include header.spice
.include ../../spice/fbdiv.spice

* mismatch draws of the kit's resistors on, process spread off
.param MC_MM_SWITCH=1

vout VOUT 0 3.3
xdiv VOUT FBD PGT 0 fbdiv

.control
set num_threads=1
let samples = 100
let index = 0
let vset = vector(samples)
let divider = vector(samples)

* One fixed seed for each sample, from 1. Setting rndseed before reset does
* not repeat the draws from run to run, and setseed 0 does not repeat either.
dowhile index < samples
  let seed = index + 1
  setseed $&seed
  reset
  op
  let vset[index] = 1.2*3.3/v(FBD)
  let divider[index] = -i(vout)
  let index = index + 1
  echo "sample $&index of $&samples"
end

let vset_mean_v = mean(vset)
let vset_sigma_mv = sqrt(mean((vset - vset_mean_v)^2))*1000
let vset_3sigma_mv = 3*vset_sigma_mv
let divider_ua = mean(divider)*1e6
print vset_mean_v vset_sigma_mv vset_3sigma_mv divider_ua
.endc
.end
