AROFE noise figure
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
noise v(outp,outn) vsrc lin 13 950meg 2150meg
setplot noise1
let fourktr = 4*1.380649e-23*290*75
let nf = 10*log10(1 + inoise_spectrum^2/fourktr)
let k = 0
while k < length(nf)
  let f = real(frequency[k])/1e6
  let n = nf[k]
  echo "at $&f MHz"
  echo "nf_db = $&n"
  let k = k + 1
end
.endc
.end
