* Pin stimulus of the standby bench, 26 cycles of 10 ns
* Written by tools/make_stimulus.py from benches/patterns.py; edit those, not this file.

* clock
vclk clk_source 0 pwl(
+ 0n 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd}
+ 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd}
+ 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 55n 0 55.1n {vdd} 60n {vdd}
+ 60.1n 0 65n 0 65.1n {vdd} 70n {vdd} 70.1n 0 75n 0 75.1n {vdd} 80n {vdd}
+ 80.1n 0 85n 0 85.1n {vdd} 90n {vdd} 90.1n 0 95n 0 95.1n {vdd} 100n {vdd}
+ 100.1n 0 105n 0 105.1n {vdd} 110n {vdd} 110.1n 0 115n 0 115.1n {vdd} 120n {vdd}
+ 120.1n 0 125n 0 125.1n {vdd} 130n {vdd} 130.1n 0 135n 0 135.1n {vdd} 140n {vdd}
+ 140.1n 0 145n 0 145.1n {vdd} 150n {vdd} 150.1n 0 155n 0 155.1n {vdd} 160n {vdd}
+ 160.1n 0 165n 0 165.1n {vdd} 170n {vdd} 170.1n 0 175n 0 175.1n {vdd} 180n {vdd}
+ 180.1n 0 185n 0 185.1n {vdd} 190n {vdd} 190.1n 0 195n 0 195.1n {vdd} 200n {vdd}
+ 200.1n 0 205n 0 205.1n {vdd} 210n {vdd} 210.1n 0 215n 0 215.1n {vdd} 220n {vdd}
+ 220.1n 0 225n 0 225.1n {vdd} 230n {vdd} 230.1n 0 235n 0 235.1n {vdd} 240n {vdd}
+ 240.1n 0 245n 0 245.1n {vdd} 250n {vdd} 250.1n 0
+ )
rclk clk_source CLK 100

* pins, changed at the falling edge before their cycle
vrst_n rst_n_source 0 pwl(
+ 0n 0 20n 0 20.1n {vdd}
+ )
rrst_n rst_n_source RST_N 100
vcs cs_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0
+ )
rcs cs_source CS 100
vwe we_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0
+ )
rwe we_source WE 100
va0 a0_source 0 pwl(
+ 0n 0
+ )
ra0 a0_source A0 100
va1 a1_source 0 pwl(
+ 0n 0
+ )
ra1 a1_source A1 100
va2 a2_source 0 pwl(
+ 0n 0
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
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0
+ )
rd0 d0_source D0 100
vd1 d1_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0
+ )
rd1 d1_source D1 100
vd2 d2_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0
+ )
rd2 d2_source D2 100
vd3 d3_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0
+ )
rd3 d3_source D3 100
.param stop_ns=450
