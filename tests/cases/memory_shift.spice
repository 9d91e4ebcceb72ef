* an ideal comparator flipping at inp - inn = 1 mV whose threshold moves by +0.15 mV after a high
* decision and by -0.15 mV after a low one
.subckt strongarm clk inp inn qp qn vdd vss
bdecision decision vss v = v(inp) - v(inn) > 0.001 + 0.00015*v(held, vss) ? 1 : -1

* two-stage hold: track follows the decision while the clock is high, held follows track while it
* is low, so the period after a decision sees that decision all through its high phase
btrack vss track i = v(clk, vss) > v(vdd, vss)/2 ? (v(decision, vss) - v(track, vss))*1m : 0
ctrack track vss 100f
rtrack track vss 1T
bheld vss held i = v(clk, vss) > v(vdd, vss)/2 ? 0 : (v(track, vss) - v(held, vss))*1m
cheld held vss 100f
rheld held vss 1T

bqp qp vss v = v(decision, vss) > 0 ? v(clk, vss) : 0
bqn qn vss v = v(decision, vss) > 0 ? 0 : v(clk, vss)
.ends strongarm
