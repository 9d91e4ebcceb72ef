* an ideal comparator whose decision flips at inp - inn = 7.3 mV, set in its two sources below
.subckt strongarm clk inp inn qp qn vdd vss
bqp qp vss v = v(inp) - v(inn) > 0.0073 ? v(clk, vss) : 0
bqn qn vss v = v(inp) - v(inn) > 0.0073 ? 0 : v(clk, vss)
.ends strongarm
