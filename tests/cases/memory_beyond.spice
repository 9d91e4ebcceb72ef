* an ideal comparator flipping at inp - inn = 25 mV, so the period at +20 mV before every trial
* decides low
.subckt strongarm clk inp inn qp qn vdd vss
bqp qp vss v = v(inp) - v(inn) > 0.025 ? v(clk, vss) : 0
bqn qn vss v = v(inp) - v(inn) > 0.025 ? 0 : v(clk, vss)
.ends strongarm
