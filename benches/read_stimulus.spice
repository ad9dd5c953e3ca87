* Pin stimulus of the read bench, 37 cycles of 10 ns
* Written by tools/make_stimulus.py from benches/patterns.py; edit those, not this file.

* clock
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_source CLK 100

* pins, changed at the falling edge before their cycle
vrst_n rst_n_source 0 pwl(
+ 0n 0 20n 0 20.1n {vdd}
+ )
rrst_n rst_n_source RST_N 100
vcs cs_source 0 pwl(
+ 0n {vdd} 360n {vdd} 360.1n 0
+ )
rcs cs_source CS 100
vwe we_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 300n {vdd} 300.1n 0
+ )
rwe we_source WE 100
va0 a0_source 0 pwl(
+ 0n 0 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 290n {vdd}
+ 290.1n 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 340n 0 340.1n {vdd} 360n {vdd}
+ 360.1n 0
+ )
ra0 a0_source A0 100
va1 a1_source 0 pwl(
+ 0n 0 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0 330n 0 330.1n {vdd} 350n {vdd}
+ 350.1n 0
+ )
ra1 a1_source A1 100
va2 a2_source 0 pwl(
+ 0n 0 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 320n {vdd}
+ 320.1n 0 350n 0 350.1n {vdd} 360n {vdd} 360.1n 0
+ )
ra2 a2_source A2 100
va3 a3_source 0 pwl(
+ 0n 0
+ )
ra3 a3_source A3 100
va4 a4_source 0 pwl(
+ 0n 0
+ )
ra4 a4_source A4 100
va5 a5_source 0 pwl(
+ 0n 0
+ )
ra5 a5_source A5 100
vd0 d0_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0
+ )
rd0 d0_source D0 100
vd1 d1_source 0 pwl(
+ 0n 0 260n 0 260.1n {vdd} 270n {vdd} 270.1n 0 290n 0 290.1n {vdd} 300n {vdd}
+ 300.1n 0
+ )
rd1 d1_source D1 100
vd2 d2_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 270n 0 270.1n {vdd} 280n {vdd}
+ 280.1n 0
+ )
rd2 d2_source D2 100
vd3 d3_source 0 pwl(
+ 0n 0 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0
+ )
rd3 d3_source D3 100
.param stop_ns=365
