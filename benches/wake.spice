AROFE wake-up from power-down, 950 MHz tone at code 0
.include $ROOT/benches/fixture.spice
.include $ROOT/blocks/arofe.spice

* supply
vdd vdd 0 {vdd}

* 27 MHz clock and PD through 50 ohm with 1 ns edges, PD released at 50 ns
vclk clkdrive 0 pulse(0 {vdd} 10n 1n 1n 17.52n 37.04n)
rclk clkdrive clk 50
vpd pddrive 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rpd pddrive pd 50

* host code register, code 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* sequencer in Icarus, bridges at half the supply with 100 ps edges
aadc [clk pd ok code2 code1 code0] [dclk dpd dok dcode2 dcode1 dcode0] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
aseq [dclk dpd dok dcode2 dcode1 dcode0] [dstep dr9 dr6 dr3 dthru dready] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=1p
adac [dstep dr9 dr6 dr3 dthru dready] [step r9 r6 r3 thru ready] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* -40 dBm tone, 7.746 mV open-circuit amplitude
vsrc src 0 sin(0 7.746m 950meg)

* LO-driven quad, complementary 945 MHz square waves through 50 ohm
vlop lopdrive 0 pulse(0 {vdd} 0 50p 50p 479.1p 1.0582n)
rlop lopdrive lop 50
vlon londrive 0 pulse({vdd} 0 0 50p 50p 479.1p 1.0582n)
rlon londrive lon 50
xfix src rfin outp outn lop lon 0 fixture
xdut rfin outp outn pd ok step thru r3 r6 r9 vdd 0 arofe

* PD release at 50 ns, 1.6 us to settle
.control
tran 10p 1.65u 0 20p
let outd = v(outp) - v(outn)
write wake.raw outd v(ready) v(ok) v(pd)
.endc
.end
