* written by python -m runmatch.study.variants lifted --lift 3m; do not edit
.subckt strongarm clk inp inn qp qn vdd vss
XM1 tail vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.2394 PD=0.28 PS=1.41
XM2 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM3 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM4 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM5 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM6 tail vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.2394 PD=0.28 PS=1.41
XM7 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.2394 AS=0.1176 PD=1.41 PS=0.28
XM8 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM9 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM10 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM11 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM12 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.2394 PD=0.28 PS=1.41
XM13 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.2394 AS=0.1176 PD=1.41 PS=0.28
XM14 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM15 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM16 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM17 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.1176 PD=0.28 PS=0.28
XM18 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 AD=0.1176 AS=0.2394 PD=0.28 PS=1.41
XM19 vss vss tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.4788 AS=0.2352 PD=2.25 PS=0.28
XM20 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM21 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM22 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM23 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM24 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM25 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM26 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM27 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM28 tail vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.4788 PD=0.28 PS=2.25
XM29 vss vss tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.4788 AS=0.2352 PD=2.25 PS=0.28
XM30 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM31 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM32 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM33 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM34 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM35 dp inp_lifted tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM36 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM37 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM38 tail vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.4788 PD=0.28 PS=2.25
XM39 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.4788 AS=0.2352 PD=2.25 PS=0.28
XM40 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM41 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM42 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM43 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM44 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM45 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM46 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM47 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM48 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.4788 PD=0.28 PS=2.25
XM49 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.4788 AS=0.2352 PD=2.25 PS=0.28
XM50 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM51 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM52 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM53 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM54 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM55 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM56 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM57 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.2352 PD=0.28 PS=0.28
XM58 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.68 AD=0.2352 AS=0.4788 PD=0.28 PS=2.25
XM59 outp vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.3 AD=0.182 AS=0.3705 PD=0.28 PS=1.87
XM60 outp outn dp vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.3 AD=0.182 AS=0.182 PD=0.28 PS=0.28
XM61 dp vss dn vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.3 AD=0.182 AS=0.182 PD=0.28 PS=0.28
XM62 outn outp dn vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.3 AD=0.182 AS=0.182 PD=0.28 PS=0.28
XM63 outn vss vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1.3 AD=0.182 AS=0.3705 PD=0.28 PS=1.87
XM64 outp vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.1197 PD=0.28 PS=0.99
XM65 outp outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM66 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM67 outn outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.0588 PD=0.28 PS=0.28
XM68 outn vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 AD=0.0588 AS=0.1197 PD=0.28 PS=0.99
XM69 outp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM70 outn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM71 dp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM72 dn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM73 qp outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM74 qp outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM75 qn outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
XM76 qn outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 AD=0.1197 AS=0.1197 PD=0.99 PS=0.99
vlift inp_lifted inp 3m
.ends strongarm
