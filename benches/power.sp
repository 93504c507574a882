nectime analog power at 100 MHz
.include channel.inc
.include stimulus/power.inc

* ACCURACY
* The default reltol of 1e-3 replaces the project's 1e-4 here, because this
* bench reads an average supply current. At tt it gave 231.6 uW against
* 232.2 uW at 1e-4, in 109 s against 237 s.
.options reltol=1e-3

.control
set num_threads=1
save vdd#branch
tran 10p $&stop 0 100p
meas tran mixed_current avg vdd#branch from=5n to=105n
meas tran zero_current avg vdd#branch from=105n to=205n
let supply = @vdd[dc]
let mixed_uw = -1e6 * supply * mixed_current
let zero_uw = -1e6 * supply * zero_current
print mixed_uw zero_uw
if mixed_uw > zero_uw
  let analog_uw = mixed_uw
else
  let analog_uw = zero_uw
end
print analog_uw
.endc
