AROFE power-down current by branch
.include $ROOT/benches/fixture.spice
.include $ROOT/blocks/att_in.spice
.include $ROOT/blocks/lna.spice
.include $ROOT/blocks/att_rear.spice
.include $ROOT/blocks/s2d.spice
.include $ROOT/blocks/bias.spice

* one supply a block, all at vdd, so that each branch is read apart
vdd_att_in vdd_att_in 0 {vdd}
vdd_lna vdd_lna 0 {vdd}
vdd_att_rear vdd_att_rear 0 {vdd}
vdd_s2d vdd_s2d 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* PD high, sequencer reset state (code 7)
vpd pd 0 {vdd}
vstep step 0 {vdd}
vthru thru 0 0
vr3 r3 0 0
vr6 r6 0 0
vr9 r9 0 {vdd}

* fixture with the quad off
vsrc src 0 0
vlop lop 0 0
vlon lon 0 0
xfix src rfin outp outn lop lon 0 fixture

* the blocks as the top connects them
xatt_in rfin lna_in step vdd_att_in 0 att_in
xlna lna_in lna_out ib_lna pd vdd_lna 0 lna
xatt_rear lna_out s2d_in thru r3 r6 r9 vdd_att_rear 0 att_rear
xs2d s2d_in outp outn ib_s2d pd vdd_s2d 0 s2d
xbias pd ok ib_lna ib_s2d vdd_bias 0 bias

.tran 1n 400n
.meas tran i_att_in avg i(vdd_att_in) from=200n to=400n
.meas tran i_lna avg i(vdd_lna) from=200n to=400n
.meas tran i_att_rear avg i(vdd_att_rear) from=200n to=400n
.meas tran i_s2d avg i(vdd_s2d) from=200n to=400n
.meas tran i_bias avg i(vdd_bias) from=200n to=400n
.meas tran pd_att_in_ua param='-i_att_in*1e6'
.meas tran pd_lna_ua param='-i_lna*1e6'
.meas tran pd_att_rear_ua param='-i_att_rear*1e6'
.meas tran pd_s2d_ua param='-i_s2d*1e6'
.meas tran pd_bias_ua param='-i_bias*1e6'
.meas tran idd_pd_ua param='pd_att_in_ua+pd_lna_ua+pd_att_rear_ua+pd_s2d_ua+pd_bias_ua'
.end
