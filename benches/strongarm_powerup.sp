StrongArm comparator power-up deck: the first decision after the supply comes up, and dp and dn at the end of the reset phase
* a study deck of the energy study (make powerup), not a bench of signoff/strongarm.toml: two copies
* of the comparator, one for each sign of dvin. The supply ramps from 0 V to vdd while the clock is
* held low, so the comparator sits in reset as the supply comes up; the clock's first rising edge
* comes after the ramp, and then it runs at fclk. Without their own reset pfets, dp and dn are charged
* only through the latch nfets, so the first decision is the one that a stale or unequal dp and dn
* could turn.

.param tper = {1/fclk}
.param tedge = 50p
.param tramp = 200n
.param tfirst = 300n
.csparam tper = {tper}
.csparam tedge = {tedge}
.csparam tfirst = {tfirst}
.csparam tstop = {tfirst+4*tper}
.csparam supply = {vdd}

* positive input difference
vddp vddp 0 pwl(0 0 {tramp} {vdd})
vclkp clkp 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
vinpp srcpp 0 {vcm+dvin/2}
vinnp srcnp 0 {vcm-dvin/2}
rinpp srcpp inpp {rsrc}
rinnp srcnp innp {rsrc}
xpos clkp inpp innp qpp qnp vddp 0 strongarm
cqpp qpp 0 5f
cqnp qnp 0 5f

* negative input difference
vddn vddn 0 pwl(0 0 {tramp} {vdd})
vclkn clkn 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
vinpn srcpn 0 {vcm-dvin/2}
vinnn srcnn 0 {vcm+dvin/2}
rinpn srcpn inpn {rsrc}
rinnn srcnn innn {rsrc}
xneg clkn inpn innn qpn qnn vddn 0 strongarm
cqpn qpn 0 5f
cqnn qnn 0 5f

.control
tran 10p $&tstop 0 20p

let half = supply/2
let tend1 = tfirst + tper/2
* dp and dn as the clock starts its first rise, and at the end of the reset phase before the fourth
let tlast = tfirst + 3*tper
meas tran dp_first_pos find v(xpos.dp) at=$&tfirst
meas tran dn_first_pos find v(xpos.dn) at=$&tfirst
meas tran dp_reset_pos find v(xpos.dp) at=$&tlast
meas tran dn_reset_pos find v(xpos.dn) at=$&tlast
meas tran dp_reset_neg find v(xneg.dp) at=$&tlast
meas tran dn_reset_neg find v(xneg.dn) at=$&tlast

* the first decision: the output of the right sense rises through vdd/2 in the first evaluation phase,
* and the other stays under it
meas tran qp_pos_max max v(qpp) from=$&tfirst to=$&tend1
meas tran qn_pos_max max v(qnp) from=$&tfirst to=$&tend1
meas tran qp_neg_max max v(qpn) from=$&tfirst to=$&tend1
meas tran qn_neg_max max v(qnn) from=$&tfirst to=$&tend1
let first_pos = (qp_pos_max gt half) - (qn_pos_max gt half)
let first_neg = (qp_neg_max gt half) - (qn_neg_max gt half)
echo "first_decision_pos = $&first_pos"
echo "first_decision_neg = $&first_neg"
let right = (first_pos eq 1) and (first_neg eq -1)
echo "first_decisions_right = $&right"
.endc
.end
