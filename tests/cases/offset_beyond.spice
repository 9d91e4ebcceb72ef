* an ideal comparator whose decision flips at inp - inn = 25 mV, outside the bench's 20 mV window
.subckt strongarm clk inp inn qp qn vdd vss
bqp qp vss v = v(inp) - v(inn) > 0.025 ? v(clk, vss) : 0
bqn qn vss v = v(inp) - v(inn) > 0.025 ? 0 : v(clk, vss)
.ends strongarm
