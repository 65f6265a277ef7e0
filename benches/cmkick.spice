AROFE kick into the s2d common mode
.include $ROOT/benches/fixture.spice
.include $ROOT/blocks/arofe.spice

* supply and controls, code 0
vdd vdd 0 {vdd}
vpd pd 0 0
vstep step 0 0
vthru thru 0 {vdd}
vr3 r3 0 0
vr6 r6 0 0
vr9 r9 0 0

* idle source, quad held on
vsrc src 0 0
vlop lop 0 {vdd}
vlon lon 0 0
xfix src rfin outp outn lop lon 0 fixture
xdut rfin outp outn pd ok step thru r3 r6 r9 vdd 0 arofe

* 1 pC into vcm once the bias has settled, judged 300 to 400 ns later
ikick 0 xdut.xs2d.vcm pulse(0 1m 600n 50p 50p 1n 1)

.control
tran 100p 1u 0 1n
meas tran vrest avg v(xdut.xs2d.vcm) from=500n to=600n
let deviation = abs(v(xdut.xs2d.vcm) - vrest)
meas tran early max deviation from=600n to=700n
meas tran late max deviation from=900n to=1u
let cm_kick_ratio = late / early
echo "cm_kick_v = $&early"
echo "cm_kick_ratio = $&cm_kick_ratio"
.endc
.end
