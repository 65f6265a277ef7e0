AROFE LNA operating point at code 0
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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

.control
op
let rl_drop_v = v(vdd) - v(xdut.xlna.d)
echo "rl_drop_v = $&rl_drop_v"
* probes
let vd = v(xdut.xs2d.dp)
echo "s2d_drain_v = $&vd"
let vd = v(xdut.xs2d.dn)
echo "s2d_drain_v = $&vd"
.endc
.end
