AROFE gain and input match over the band at all eight codes
.include $ROOT/benches/fixture.spice
.include $ROOT/blocks/arofe.spice
.param code=0
.param rear={code-4*floor(code/4)}

* supply and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vstep step 0 {code>=4 ? vdd : 0}
vthru thru 0 {rear==0 ? vdd : 0}
vr3 r3 0 {rear==1 ? vdd : 0}
vr6 r6 0 {rear==2 ? vdd : 0}
vr9 r9 0 {rear==3 ? vdd : 0}

* source, fixture with the quad held on
vsrc src 0 dc 0 ac 1
vlop lop 0 {vdd}
vlon lon 0 0
xfix src rfin outp outn lop lon 0 fixture
xdut rfin outp outn pd ok step thru r3 r6 r9 vdd 0 arofe

* 10 MHz steps, 1550 MHz is point 60
.control
let code = 0
while code < 8
  alterparam code = $&code
  reset
  ac lin 121 950meg 2150meg
  let gain = db(2*(v(outp)-v(outn)))
  let s11 = db(2*v(xfix.port)-1)
  write sweep_code{$&code}.raw gain s11
  let low = vecmin(real(gain))
  let high = vecmax(real(gain))
  let mid = real(gain[60])
  let match = vecmax(real(s11))
  echo "code $&code"
  echo "gain_min_db = $&low"
  echo "gain_max_db = $&high"
  echo "gain_1550_db = $&mid"
  echo "s11_max_db = $&match"
  let code = code + 1
end
.endc
.end
