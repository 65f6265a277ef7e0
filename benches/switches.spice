AROFE attenuator switch resistances
.include $ROOT/blocks/att_in.spice
.include $ROOT/blocks/att_rear.spice

vdd vdd 0 {vdd}

* input step, through state: 100 uA through the switch into a grounded output
iin_thru 0 in_thru dc 100u
xin_thru in_thru out_thru 0 vdd 0 att_in
vout_thru out_thru 0 0

* input step, attenuating state: series leg and first shunt leg
iin_pi 0 in_pi dc 100u
xin_pi in_pi out_pi vdd vdd 0 att_in
vout_pi out_pi 0 0

* input step, attenuating state, driven from the output: second shunt leg
iin_back 0 out_back dc 100u
xin_back in_back out_back vdd vdd 0 att_in
vin_back in_back 0 0

* rear attenuator, one path on in each copy, 100 MHz into 50 ohm
vac drive 0 dc 0 ac 1
xrear_thru drive out_r0 vdd 0 0 0 vdd 0 att_rear
rload_r0 out_r0 0 50
xrear_r3 drive out_r3 0 vdd 0 0 vdd 0 att_rear
rload_r3 out_r3 0 50
xrear_r6 drive out_r6 0 0 vdd 0 vdd 0 att_rear
rload_r6 out_r6 0 50
xrear_r9 drive out_r9 0 0 0 vdd vdd 0 att_rear
rload_r9 out_r9 0 50

.control
op
let ron = v(in_thru) / i(vout_thru)
echo "input step, through switch"
echo "ron_thru_ohm = $&ron"
let iseries = i(vout_pi)
let ron = (v(in_pi) - v(xin_pi.ser)) / iseries
echo "input step, series switch"
echo "ron_switch_ohm = $&ron"
let ron = v(xin_pi.sh1) / (100u - iseries)
echo "input step, first shunt switch"
echo "ron_switch_ohm = $&ron"
let ron = v(xin_back.sh2) / (100u - i(vin_back))
echo "input step, second shunt switch"
echo "ron_switch_ohm = $&ron"

ac lin 1 100meg 100meg
let ron = real((v(xrear_thru.a) - v(out_r0)) / (v(out_r0) / 50))
echo "rear through switch"
echo "ron_thru_ohm = $&ron"
let ron = real((v(xrear_r3.a) - v(xrear_r3.m3)) / (v(out_r3) / 50))
echo "rear 3 dB switch"
echo "ron_switch_ohm = $&ron"
let ron = real((v(xrear_r6.a) - v(xrear_r6.m6)) / (v(out_r6) / 50))
echo "rear 6 dB switch"
echo "ron_switch_ohm = $&ron"
let ron = real((v(xrear_r9.a) - v(xrear_r9.m9)) / (v(out_r9) / 50))
echo "rear 9 dB switch"
echo "ron_switch_ohm = $&ron"
.endc
.end
