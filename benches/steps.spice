AROFE gain steps over the eight codes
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

.control
let code = 0
while code < 8
  alterparam code = $&code
  reset
  ac lin 13 950meg 2150meg
  let outd = v(outp) - v(outn)
  write steps_code$&code outd
  let code = code + 1
end
.endc
.end
