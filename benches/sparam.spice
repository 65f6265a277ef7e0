AROFE gain and input match
.include $ROOT/benches/fixture.spice
.include $ROOT/blocks/arofe.spice
.param code=0
.param rif=50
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
xfix src rfin outp outn lop lon 0 fixture rif={rif}
xdut rfin outp outn pd ok step thru r3 r6 r9 vdd 0 arofe

.control
ac lin 13 950meg 2150meg
let gain = db(2*(v(outp)-v(outn)))
let s11 = db(2*v(xfix.port)-1)
let k = 0
while k < length(gain)
  let f = real(frequency[k])/1e6
  let g = gain[k]
  let s = s11[k]
  echo "at $&f MHz"
  echo "gain_db = $&g"
  echo "s11_db = $&s"
  let k = k + 1
end
.endc
.end
