* leakage and rail capacitance of TAP
* ------------------------------------------------------------------------------
* tap.sp   supply leakage and rail capacitance of TAP
* ------------------------------------------------------------------------------

* supplies, steady for the leakage and ramped for the charge
Vvdd  vdd  0 {vdd}
Vramp ramp 0 pwl(0 0 100p {vdd})
Vvss  vss  0 0

* cells under test
xsteady vdd  vss TAP
xramped ramp vss TAP

.control
op

* The magnitude is printed, because a passive cell cannot return current to
* the supply and a negative figure would meet the limit by its sign alone
let tap_leakage = abs(i(vvdd)) * 1e12
echo tap_leakage = $&tap_leakage

* charge drawn by the rail ramp over the supply it reached
tran 1p 1n
let supply = v(ramp)[length(v(ramp)) - 1]
meas tran delivered integ i(vramp) from=0 to=1n
let tap_rail_cap = -delivered / supply * 1e15
echo tap_rail_cap = $&tap_rail_cap
.endc

.end
