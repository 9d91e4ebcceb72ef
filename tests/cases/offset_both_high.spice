* both outputs rise with the clock and neither falls back: no decision is read
.subckt strongarm clk inp inn qp qn vdd vss
bqp qp vss v = v(clk, vss)
bqn qn vss v = v(clk, vss)
.ends strongarm
