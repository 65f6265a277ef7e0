* AROFE front end
.subckt arofe rfin outp outn pd ok step thru r3 r6 r9 vdd vss
xatt_in rfin lna_in step vdd vss att_in
xlna lna_in lna_out ib_lna pd vdd vss lna
xatt_rear lna_out s2d_in thru r3 r6 r9 vdd vss att_rear
xs2d s2d_in outp outn ib_s2d pd vdd vss s2d
xbias pd ok ib_lna ib_s2d vdd vss bias

* estimated wire loads between blocks
Cw_rfin rfin vss 20f
Cw_lna_in lna_in vss 15f
Cw_lna_out lna_out vss 25f
Cw_s2d_in s2d_in vss 25f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_ib_lna ib_lna vss 30f
Cw_ib_s2d ib_s2d vss 30f
.ends arofe
