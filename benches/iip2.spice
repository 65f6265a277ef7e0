AROFE two-tone IIP2 at code 0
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

* two tones of -30 dBm available each, 24.5 mV open-circuit amplitude
* 1000 MHz puts its second harmonic at 2000 MHz and the sum at 2100 MHz, both in band.
vtone1 src mid 0 sin(0 24.49m 1000meg)
vtone2 mid 0 0 sin(0 24.49m 1100meg)

* quad held on
vlop lop 0 {vdd}
vlon lon 0 0
xfix src rfin outp outn lop lon 0 fixture
xdut rfin outp outn pd ok step thru r3 r6 r9 vdd 0 arofe

.control
tran 5p 200n 0 5p
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn)) / 2
let lna = v(xdut.lna_out)
let s2din = v(xdut.s2d_in)
write iip2.raw outd outc lna s2din
.endc
.end
