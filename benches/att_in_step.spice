AROFE input step at the LNA input
.include $ROOT/benches/fixture.spice
.include $ROOT/blocks/lna.spice
.include $ROOT/blocks/bias.spice
.param instep=0

* supply and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vstep step 0 {instep ? vdd : 0}

* source, bond wire and pad from the fixture, its quad held on and otherwise idle
vsrc src 0 dc 0 ac 1
vlop lop 0 {vdd}
vlon lon 0 0
xfix src rfin quadp quadn lop lon 0 fixture

* input step between the pad and the LNA, the LNA biased as in the chain
* The LNA's output load moves the step by under 0.01 dB, so only its wire load is kept.
xatt_in rfin lna_in step vdd 0 att_in
xlna lna_in lna_out ib_lna pd vdd 0 lna
xbias pd ok ib_lna ib_s2d vdd 0 bias

* estimated wire loads as in the top level
Cw_rfin rfin 0 20f
Cw_lna_in lna_in 0 15f
Cw_lna_out lna_out 0 25f
Cw_ib_lna ib_lna 0 30f
Cw_ib_s2d ib_s2d 0 30f

.control
* measure the through state
ac lin 13 950meg 2150meg
let through = v(lna_in)

* measure the attenuating state and print the step
alterparam instep = 1
reset
ac lin 13 950meg 2150meg
let step_in = db(ac1.through/v(lna_in))
let k = 0
while k < length(step_in)
  let f = real(frequency[k])/1e6
  let s = step_in[k]
  echo "at $&f MHz"
  echo "step_in_db = $&s"
  let k = k + 1
end
.endc
.end
