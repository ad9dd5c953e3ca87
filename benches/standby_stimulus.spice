* Pin stimulus of the standby bench, 26 cycles of 8 ns
* Written by tools/make_stimulus.py from benches/patterns.py; edit those, not this file.

* clock
vclk clk_source 0 pwl(
+ 0n 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 16n {vdd}
+ 16.1n 0 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0 28n 0 28.1n {vdd} 32n {vdd}
+ 32.1n 0 36n 0 36.1n {vdd} 40n {vdd} 40.1n 0 44n 0 44.1n {vdd} 48n {vdd}
+ 48.1n 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0 60n 0 60.1n {vdd} 64n {vdd}
+ 64.1n 0 68n 0 68.1n {vdd} 72n {vdd} 72.1n 0 76n 0 76.1n {vdd} 80n {vdd}
+ 80.1n 0 84n 0 84.1n {vdd} 88n {vdd} 88.1n 0 92n 0 92.1n {vdd} 96n {vdd}
+ 96.1n 0 100n 0 100.1n {vdd} 104n {vdd} 104.1n 0 108n 0 108.1n {vdd} 112n {vdd}
+ 112.1n 0 116n 0 116.1n {vdd} 120n {vdd} 120.1n 0 124n 0 124.1n {vdd} 128n {vdd}
+ 128.1n 0 132n 0 132.1n {vdd} 136n {vdd} 136.1n 0 140n 0 140.1n {vdd} 144n {vdd}
+ 144.1n 0 148n 0 148.1n {vdd} 152n {vdd} 152.1n 0 156n 0 156.1n {vdd} 160n {vdd}
+ 160.1n 0 164n 0 164.1n {vdd} 168n {vdd} 168.1n 0 172n 0 172.1n {vdd} 176n {vdd}
+ 176.1n 0 180n 0 180.1n {vdd} 184n {vdd} 184.1n 0 188n 0 188.1n {vdd} 192n {vdd}
+ 192.1n 0 196n 0 196.1n {vdd} 200n {vdd} 200.1n 0
+ )
rclk clk_source CLK 100

* pins, changed at the falling edge before their cycle
vrst_n rst_n_source 0 pwl(
+ 0n 0 16n 0 16.1n {vdd}
+ )
rrst_n rst_n_source RST_N 100
vcs cs_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0
+ )
rcs cs_source CS 100
vwe we_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0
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
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0
+ )
rd0 d0_source D0 100
vd1 d1_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0
+ )
rd1 d1_source D1 100
vd2 d2_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0
+ )
rd2 d2_source D2 100
vd3 d3_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0
+ )
rd3 d3_source D3 100
.param stop_ns=400
