nectime analog power at 100 MHz
.include channel.inc
.include channel_reset.inc
.include stimulus/power.inc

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
