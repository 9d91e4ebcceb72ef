* flips at inp - inn = 7.3 mV as offset_ideal does, but keeps both outputs low through the first
* clock period of every run, so only a trial with a preceding period reads a decision
.subckt strongarm clk inp inn qp qn vdd vss
bqp qp vss v = time > 10n && v(inp) - v(inn) > 0.0073 ? v(clk, vss) : 0
bqn qn vss v = time > 10n && v(inp) - v(inn) <= 0.0073 ? v(clk, vss) : 0
.ends strongarm
