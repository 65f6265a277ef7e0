AROFE LNA operating point at code 0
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
let m1_ma = @m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[id] * 1000
let rl_drop_v = v(vdd) - v(xdut.xlna.d)
echo "m1_ma = $&m1_ma"
echo "rl_drop_v = $&rl_drop_v"

* saturation margin, Vds less Vdsat, of each device in the signal path
let margin = abs(@m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m1 margin"
echo "sat_margin_v = $&margin"
let margin = abs(@m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "m2 margin"
echo "sat_margin_v = $&margin"
let margin = abs(@m.xdut.xlna.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlna.xmp.msky130_fd_pr__pfet_01v8[vdsat])
echo "mp margin"
echo "sat_margin_v = $&margin"
let margin = abs(@m.xdut.xlna.xm3s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlna.xm3s.msky130_fd_pr__nfet_01v8[vdsat])
echo "m3 sink margin"
echo "sat_margin_v = $&margin"
let margin = abs(@m.xdut.xlna.xm4s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlna.xm4s.msky130_fd_pr__nfet_01v8[vdsat])
echo "m4 sink margin"
echo "sat_margin_v = $&margin"
let margin = abs(@m.xdut.xs2d.xma.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2d.xma.msky130_fd_pr__nfet_01v8[vdsat])
echo "s2d pair margin"
echo "sat_margin_v = $&margin"
let margin = abs(@m.xdut.xs2d.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2d.xmt.msky130_fd_pr__nfet_01v8[vdsat])
echo "s2d tail margin"
echo "sat_margin_v = $&margin"
let margin = abs(@m.xdut.xs2d.xmla.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xs2d.xmla.msky130_fd_pr__pfet_01v8[vdsat])
echo "s2d load margin"
echo "sat_margin_v = $&margin"
let vd = v(xdut.xs2d.dp)
echo "s2d_drain_v = $&vd"
let vd = v(xdut.xs2d.dn)
echo "s2d_drain_v = $&vd"
.endc
.end
