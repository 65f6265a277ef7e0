Bias start-up testbench
.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/lna.spice
.include $ROOT/blocks/s2d.spice

* Ramp the supply with pd low, then pulse pd
vdd vdd 0 pwl(0 0 100n {vdd})
vpdsrc pddrv 0 pwl(0 0 600n 0 601n {vdd} 900n {vdd} 901n 0)
rpd pddrv pd 50

xbias pd ok ib_lna ib_s2d vdd 0 bias

* Load the outputs with the LNA and s2d on a supply of their own
vdda vdda 0 pwl(0 0 100n {vdd})
vlna ib_lna lnaib 0
rsource rfin 0 75
xlna rfin lnaout lnaib pd vdda 0 lna
vs2d ib_s2d s2dib 0
rdrive s2din 0 50
xs2d s2din outp outn s2dib pd vdda 0 s2d
rifp outp ifcm 100
rifn outn ifcm 100
vifcm ifcm 0 0.6

.tran 0.1n 1500n 0 0.2n
.save v(ok) v(vdd) vlna#branch vs2d#branch vdd#branch

.control
run

* Phase (a) runs from the end of the ramp to pd rising, phase (b) from the middle of pd's falling edge to the end.
let ta = 100n
let tae = 600n
let tb = 900.5n
let tbe = 1500n
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let iref = i(vlna)
let t = time

* Average the last 20 ns of each phase
let end_a = (t ge 580n) * (t le tae)
let end_b = (t ge 1480n) * (t le tbe)
let iend_a = mean(iref * end_a) / mean(end_a)
let iend_b = mean(iref * end_b) / mean(end_b)
let idd_a = mean(i(vdd) * end_a) / mean(end_a)
let is2d_a = mean(i(vs2d) * end_a) / mean(end_a)

* Find the last sample outside the 2% band in each phase.
* A reference below 1 uA has not started and gets the whole phase.
let outband_a = (abs(iref - iend_a) gt 0.02 * abs(iend_a)) * (t ge ta) * (t le tae)
let outband_b = (abs(iref - iend_b) gt 0.02 * abs(iend_b)) * (t ge tb) * (t le tbe)
let last_a = vecmax(outband_a * t)
let last_b = vecmax(outband_b * t)
let start_a = (last_a - ta) * 1e9
let start_b = (last_b - tb) * 1e9
if start_a lt 0
  let start_a = 0
end
if start_b lt 0
  let start_b = 0
end
if iend_a lt 1u
  let start_a = (tae - ta) * 1e9
end
if iend_b lt 1u
  let start_b = (tbe - tb) * 1e9
end

* Find the first sample with ok high in each phase
let okhigh_a = (v(ok) gt vhalf) * (t ge ta) * (t le tae)
let okhigh_b = (v(ok) gt vhalf) * (t ge tb) * (t le tbe)
let ok_a = (vecmin(okhigh_a * t + (1 - okhigh_a) * tae) - ta) * 1e9
let ok_b = (vecmin(okhigh_b * t + (1 - okhigh_b) * tbe) - tb) * 1e9

* Report
let idd_ua = -idd_a * 1e6
let lna_ua = iend_a * 1e6
let s2d_ua = is2d_a * 1e6
echo "start_ns = $&start_a"
echo "start_ns = $&start_b"
echo "ok_ns = $&ok_a"
echo "ok_ns = $&ok_b"
echo "idd_ua = $&idd_ua"
echo "ib_lna_ua = $&lna_ua"
echo "ib_s2d_ua = $&s2d_ua"
.endc
.end
