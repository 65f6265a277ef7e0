AROFE s2d conversion gain between the rear attenuator and the quad
.include $ROOT/benches/fixture.spice
.include $ROOT/blocks/att_in.spice
.include $ROOT/blocks/att_rear.spice
.include $ROOT/blocks/lna.spice
.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/arofe.spice

* supply and controls, code 0
vdd vdd 0 {vdd}
vpd pd 0 0
vstep step 0 0
vthru thru 0 {vdd}
vr3 r3 0 0
vr6 r6 0 0
vr9 r9 0 0

* source, fixture with the quad held on
vsrc src 0 dc 0 ac 1
vlop lop 0 {vdd}
vlon lon 0 0
xfix src rfin outp outn lop lon 0 fixture
xdut rfin outp outn pd ok step thru r3 r6 r9 vdd 0 arofe

.control
ac lin 13 950meg 2150meg
let gain = db((v(outp)-v(outn))/v(xdut.s2d_in))
let k = 0
while k < length(gain)
  let f = real(frequency[k])/1e6
  let g = gain[k]
  echo "at $&f MHz"
  echo "s2d_gain_db = $&g"
  let k = k + 1
end
.endc
.end
