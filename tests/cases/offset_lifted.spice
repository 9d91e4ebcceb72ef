* written by python -m runmatch.study.variants lifted --lift 3m; do not edit
.subckt strongarm clk inp inn qp qn vdd vss
XM1 tail vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.1197 PD=0.28 PS=0.99
XM2 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM3 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM4 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM5 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM6 tail vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.1197 PD=0.28 PS=0.99
XM7 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.0588 PD=0.99 PS=0.28
XM8 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM9 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM10 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM11 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM12 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.1197 PD=0.28 PS=0.99
XM13 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.0588 PD=0.99 PS=0.28
XM14 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM15 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM16 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM17 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM18 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.0588 AS=0.1197 PD=0.28 PS=0.99
XM19 dp vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.57 PD=0.28 PS=2.57
XM20 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM21 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM22 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM23 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM24 dp vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.57 PD=0.28 PS=2.57
XM25 dn vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.57 PD=0.28 PS=2.57
XM26 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM27 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM28 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM29 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM30 dn vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.57 PD=0.28 PS=2.57
XM31 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.57 AS=0.28 PD=2.57 PS=0.28
XM32 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM33 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM34 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM35 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM36 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.57 PD=0.28 PS=2.57
XM37 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.57 AS=0.28 PD=2.57 PS=0.28
XM38 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM39 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM40 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM41 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.28 PD=0.28 PS=0.28
XM42 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 AD=0.28 AS=0.57 PD=0.28 PS=2.57
XM43 outp vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.65 AD=0.091 AS=0.18525 PD=0.28 PS=1.22
XM44 outp outn dp vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.65 AD=0.091 AS=0.091 PD=0.28 PS=0.28
XM45 dp vss dn vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.65 AD=0.091 AS=0.091 PD=0.28 PS=0.28
XM46 outn outp dn vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.65 AD=0.091 AS=0.091 PD=0.28 PS=0.28
XM47 outn vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.65 AD=0.091 AS=0.18525 PD=0.28 PS=1.22
XM48 outp vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.1197 PD=0.28 PS=0.99
XM49 outp outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM50 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM51 outn outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM52 outn vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.1197 PD=0.28 PS=0.99
XM53 outp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM54 outn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM55 dp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM56 dn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM57 qp outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM58 qp outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM59 qn outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM60 qn outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
vlift inp_lifted inp 3m
.ends strongarm
