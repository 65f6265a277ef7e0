AROFE rear attenuator steps between the LNA and s2d
.include $ROOT/benches/fixture.spice
.include $ROOT/blocks/att_in.spice
.include $ROOT/blocks/lna.spice
.include $ROOT/blocks/s2d.spice
.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/arofe.spice
.param rear=0

* supply and controls, input step off
vdd vdd 0 {vdd}
vpd pd 0 0
vstep step 0 0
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
* measure the LNA output to s2d input transfer at every rear code
let rear = 0
while rear < 4
  alterparam rear = $&rear
  reset
  ac lin 13 950meg 2150meg
  let gain = v(xdut.s2d_in)/v(xdut.lna_out)
  let rear = rear + 1
end

* print each adjacent step, rear code n being in plot ac(n+1)
let rear = 0
while rear < 3
  let next = rear + 1
  let this = rear + 1
  let that = rear + 2
  let step = db(ac{$&this}.gain/ac{$&that}.gain)
  let k = 0
  while k < length(step)
    let f = real(frequency[k])/1e6
    let s = step[k]
    echo "rear $&rear to $&next at $&f MHz"
    echo "rear_step_db = $&s"
    let k = k + 1
  end
  let rear = rear + 1
end
.endc
.end
