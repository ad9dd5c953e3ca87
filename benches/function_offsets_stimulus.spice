* Pin stimulus of the function_offsets bench, 41 cycles of 8 ns
* Written by tools/make_stimulus.py from benches/patterns.py; edit those, not this file.

* clock
vclk clk_source 0 pulse(0 {vdd} 4n 0.1n 0.1n 3.9n 8n)
rclk clk_source CLK 100

* pins, changed at the falling edge before their cycle
vrst_n rst_n_source 0 pwl(
+ 0n 0 16n 0 16.1n {vdd}
+ )
rrst_n rst_n_source RST_N 100
vcs cs_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 320n {vdd} 320.1n 0
+ )
rcs cs_source CS 100
vwe we_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 256n {vdd} 256.1n 0
+ )
rwe we_source WE 100
va0 a0_source 0 pwl(
+ 0n 0 208n 0 208.1n {vdd} 224n {vdd} 224.1n 0 240n 0 240.1n {vdd} 256n {vdd}
+ 256.1n 0 272n 0 272.1n {vdd} 288n {vdd} 288.1n 0 304n 0 304.1n {vdd} 320n {vdd}
+ 320.1n 0
+ )
ra0 a0_source A0 100
va1 a1_source 0 pwl(
+ 0n 0 224n 0 224.1n {vdd} 256n {vdd} 256.1n 0 288n 0 288.1n {vdd} 320n {vdd}
+ 320.1n 0
+ )
ra1 a1_source A1 100
va2 a2_source 0 pwl(
+ 0n 0 200n 0 200.1n {vdd} 216n {vdd} 216.1n 0 232n 0 232.1n {vdd} 248n {vdd}
+ 248.1n 0 264n 0 264.1n {vdd} 280n {vdd} 280.1n 0 296n 0 296.1n {vdd} 312n {vdd}
+ 312.1n 0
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
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0 208n 0 208.1n {vdd} 216n {vdd}
+ 216.1n 0 224n 0 224.1n {vdd} 232n {vdd} 232.1n 0 240n 0 240.1n {vdd} 248n {vdd}
+ 248.1n 0
+ )
rd0 d0_source D0 100
vd1 d1_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0 208n 0 208.1n {vdd} 216n {vdd}
+ 216.1n 0 224n 0 224.1n {vdd} 232n {vdd} 232.1n 0 240n 0 240.1n {vdd} 248n {vdd}
+ 248.1n 0
+ )
rd1 d1_source D1 100
vd2 d2_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0 208n 0 208.1n {vdd} 216n {vdd}
+ 216.1n 0 224n 0 224.1n {vdd} 232n {vdd} 232.1n 0 240n 0 240.1n {vdd} 248n {vdd}
+ 248.1n 0
+ )
rd2 d2_source D2 100
vd3 d3_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0 208n 0 208.1n {vdd} 216n {vdd}
+ 216.1n 0 224n 0 224.1n {vdd} 232n {vdd} 232.1n 0 240n 0 240.1n {vdd} 248n {vdd}
+ 248.1n 0
+ )
rd3 d3_source D3 100
.param stop_ns=324
