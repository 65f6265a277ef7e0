AROFE bias current into the LNA replica
.include $ROOT/benches/fixture.spice
.include $ROOT/blocks/att_in.spice
.include $ROOT/blocks/lna.spice
.include $ROOT/blocks/att_rear.spice
.include $ROOT/blocks/s2d.spice
.include $ROOT/blocks/bias.spice

* supply and controls, code 0
vdd vdd 0 {vdd}
vpd pd 0 0
vstep step 0 0
vthru thru 0 {vdd}
vr3 r3 0 0
vr6 r6 0 0
vr9 r9 0 0

* fixture with the quad held on
vsrc src 0 0
vlop lop 0 {vdd}
vlon lon 0 0
xfix src rfin outp outn lop lon 0 fixture

* the blocks as the top connects them, with the bias outputs sensed
xatt_in rfin lna_in step vdd 0 att_in
xlna lna_in lna_out lnaib pd vdd 0 lna
xatt_rear lna_out s2d_in thru r3 r6 r9 vdd 0 att_rear
xs2d s2d_in outp outn s2dib pd vdd 0 s2d
xbias pd ok ib_lna ib_s2d vdd 0 bias
vlna ib_lna lnaib 0
vs2d ib_s2d s2dib 0

.control
op
let lna_ua = i(vlna) * 1e6
let s2d_ua = i(vs2d) * 1e6
echo "ib_lna_ua = $&lna_ua"
echo "ib_s2d_ua = $&s2d_ua"
.endc
.end
