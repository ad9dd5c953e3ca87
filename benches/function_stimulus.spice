* Pin stimulus of the function bench, 161 cycles of 10 ns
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
+ 0n 0 240n 0 240.1n {vdd} 1600n {vdd} 1600.1n 0
+ )
rcs cs_source CS 100
vwe we_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 880n {vdd} 880.1n 0 1520n 0 1520.1n {vdd} 1560n {vdd}
+ 1560.1n 0
+ )
rwe we_source WE 100
va0 a0_source 0 pwl(
+ 0n 0 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 280n {vdd}
+ 280.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 320n {vdd}
+ 320.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0 350n 0 350.1n {vdd} 360n {vdd}
+ 360.1n 0 370n 0 370.1n {vdd} 380n {vdd} 380.1n 0 390n 0 390.1n {vdd} 400n {vdd}
+ 400.1n 0 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0 430n 0 430.1n {vdd} 440n {vdd}
+ 440.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 470n 0 470.1n {vdd} 480n {vdd}
+ 480.1n 0 490n 0 490.1n {vdd} 500n {vdd} 500.1n 0 510n 0 510.1n {vdd} 520n {vdd}
+ 520.1n 0 530n 0 530.1n {vdd} 540n {vdd} 540.1n 0 550n 0 550.1n {vdd} 560n {vdd}
+ 560.1n 0 570n 0 570.1n {vdd} 580n {vdd} 580.1n 0 590n 0 590.1n {vdd} 600n {vdd}
+ 600.1n 0 610n 0 610.1n {vdd} 620n {vdd} 620.1n 0 630n 0 630.1n {vdd} 640n {vdd}
+ 640.1n 0 650n 0 650.1n {vdd} 660n {vdd} 660.1n 0 670n 0 670.1n {vdd} 680n {vdd}
+ 680.1n 0 690n 0 690.1n {vdd} 700n {vdd} 700.1n 0 710n 0 710.1n {vdd} 720n {vdd}
+ 720.1n 0 730n 0 730.1n {vdd} 740n {vdd} 740.1n 0 750n 0 750.1n {vdd} 760n {vdd}
+ 760.1n 0 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0 790n 0 790.1n {vdd} 800n {vdd}
+ 800.1n 0 810n 0 810.1n {vdd} 820n {vdd} 820.1n 0 830n 0 830.1n {vdd} 840n {vdd}
+ 840.1n 0 850n 0 850.1n {vdd} 860n {vdd} 860.1n 0 870n 0 870.1n {vdd} 880n {vdd}
+ 880.1n 0 890n 0 890.1n {vdd} 900n {vdd} 900.1n 0 910n 0 910.1n {vdd} 920n {vdd}
+ 920.1n 0 930n 0 930.1n {vdd} 940n {vdd} 940.1n 0 950n 0 950.1n {vdd} 960n {vdd}
+ 960.1n 0 970n 0 970.1n {vdd} 980n {vdd} 980.1n 0 990n 0 990.1n {vdd} 1000n {vdd}
+ 1000.1n 0 1010n 0 1010.1n {vdd} 1020n {vdd} 1020.1n 0 1030n 0 1030.1n {vdd} 1040n {vdd}
+ 1040.1n 0 1050n 0 1050.1n {vdd} 1060n {vdd} 1060.1n 0 1070n 0 1070.1n {vdd} 1080n {vdd}
+ 1080.1n 0 1090n 0 1090.1n {vdd} 1100n {vdd} 1100.1n 0 1110n 0 1110.1n {vdd} 1120n {vdd}
+ 1120.1n 0 1130n 0 1130.1n {vdd} 1140n {vdd} 1140.1n 0 1150n 0 1150.1n {vdd} 1160n {vdd}
+ 1160.1n 0 1170n 0 1170.1n {vdd} 1180n {vdd} 1180.1n 0 1190n 0 1190.1n {vdd} 1200n {vdd}
+ 1200.1n 0 1210n 0 1210.1n {vdd} 1220n {vdd} 1220.1n 0 1230n 0 1230.1n {vdd} 1240n {vdd}
+ 1240.1n 0 1250n 0 1250.1n {vdd} 1260n {vdd} 1260.1n 0 1270n 0 1270.1n {vdd} 1280n {vdd}
+ 1280.1n 0 1290n 0 1290.1n {vdd} 1300n {vdd} 1300.1n 0 1310n 0 1310.1n {vdd} 1320n {vdd}
+ 1320.1n 0 1330n 0 1330.1n {vdd} 1340n {vdd} 1340.1n 0 1350n 0 1350.1n {vdd} 1360n {vdd}
+ 1360.1n 0 1370n 0 1370.1n {vdd} 1380n {vdd} 1380.1n 0 1390n 0 1390.1n {vdd} 1400n {vdd}
+ 1400.1n 0 1410n 0 1410.1n {vdd} 1420n {vdd} 1420.1n 0 1430n 0 1430.1n {vdd} 1440n {vdd}
+ 1440.1n 0 1450n 0 1450.1n {vdd} 1460n {vdd} 1460.1n 0 1470n 0 1470.1n {vdd} 1480n {vdd}
+ 1480.1n 0 1490n 0 1490.1n {vdd} 1500n {vdd} 1500.1n 0 1510n 0 1510.1n {vdd} 1520n {vdd}
+ 1520.1n 0 1530n 0 1530.1n {vdd} 1540n {vdd} 1540.1n 0 1550n 0 1550.1n {vdd} 1560n {vdd}
+ 1560.1n 0 1570n 0 1570.1n {vdd} 1580n {vdd} 1580.1n 0 1590n 0 1590.1n {vdd} 1600n {vdd}
+ 1600.1n 0
+ )
ra0 a0_source A0 100
va1 a1_source 0 pwl(
+ 0n 0 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0 300n 0 300.1n {vdd} 320n {vdd}
+ 320.1n 0 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0 380n 0 380.1n {vdd} 400n {vdd}
+ 400.1n 0 420n 0 420.1n {vdd} 440n {vdd} 440.1n 0 460n 0 460.1n {vdd} 480n {vdd}
+ 480.1n 0 500n 0 500.1n {vdd} 520n {vdd} 520.1n 0 540n 0 540.1n {vdd} 560n {vdd}
+ 560.1n 0 580n 0 580.1n {vdd} 600n {vdd} 600.1n 0 620n 0 620.1n {vdd} 640n {vdd}
+ 640.1n 0 660n 0 660.1n {vdd} 680n {vdd} 680.1n 0 700n 0 700.1n {vdd} 720n {vdd}
+ 720.1n 0 740n 0 740.1n {vdd} 760n {vdd} 760.1n 0 780n 0 780.1n {vdd} 800n {vdd}
+ 800.1n 0 820n 0 820.1n {vdd} 840n {vdd} 840.1n 0 860n 0 860.1n {vdd} 880n {vdd}
+ 880.1n 0 900n 0 900.1n {vdd} 920n {vdd} 920.1n 0 940n 0 940.1n {vdd} 960n {vdd}
+ 960.1n 0 980n 0 980.1n {vdd} 1000n {vdd} 1000.1n 0 1020n 0 1020.1n {vdd} 1040n {vdd}
+ 1040.1n 0 1060n 0 1060.1n {vdd} 1080n {vdd} 1080.1n 0 1100n 0 1100.1n {vdd} 1120n {vdd}
+ 1120.1n 0 1140n 0 1140.1n {vdd} 1160n {vdd} 1160.1n 0 1180n 0 1180.1n {vdd} 1200n {vdd}
+ 1200.1n 0 1220n 0 1220.1n {vdd} 1240n {vdd} 1240.1n 0 1260n 0 1260.1n {vdd} 1280n {vdd}
+ 1280.1n 0 1300n 0 1300.1n {vdd} 1320n {vdd} 1320.1n 0 1340n 0 1340.1n {vdd} 1360n {vdd}
+ 1360.1n 0 1380n 0 1380.1n {vdd} 1400n {vdd} 1400.1n 0 1420n 0 1420.1n {vdd} 1440n {vdd}
+ 1440.1n 0 1460n 0 1460.1n {vdd} 1480n {vdd} 1480.1n 0 1500n 0 1500.1n {vdd} 1520n {vdd}
+ 1520.1n 0 1540n 0 1540.1n {vdd} 1560n {vdd} 1560.1n 0 1580n 0 1580.1n {vdd} 1600n {vdd}
+ 1600.1n 0
+ )
ra1 a1_source A1 100
va2 a2_source 0 pwl(
+ 0n 0 280n 0 280.1n {vdd} 320n {vdd} 320.1n 0 360n 0 360.1n {vdd} 400n {vdd}
+ 400.1n 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0 520n 0 520.1n {vdd} 560n {vdd}
+ 560.1n 0 600n 0 600.1n {vdd} 640n {vdd} 640.1n 0 680n 0 680.1n {vdd} 720n {vdd}
+ 720.1n 0 760n 0 760.1n {vdd} 800n {vdd} 800.1n 0 840n 0 840.1n {vdd} 880n {vdd}
+ 880.1n 0 920n 0 920.1n {vdd} 960n {vdd} 960.1n 0 1000n 0 1000.1n {vdd} 1040n {vdd}
+ 1040.1n 0 1080n 0 1080.1n {vdd} 1120n {vdd} 1120.1n 0 1160n 0 1160.1n {vdd} 1200n {vdd}
+ 1200.1n 0 1240n 0 1240.1n {vdd} 1280n {vdd} 1280.1n 0 1320n 0 1320.1n {vdd} 1360n {vdd}
+ 1360.1n 0 1400n 0 1400.1n {vdd} 1440n {vdd} 1440.1n 0 1480n 0 1480.1n {vdd} 1600n {vdd}
+ 1600.1n 0
+ )
ra2 a2_source A2 100
va3 a3_source 0 pwl(
+ 0n 0 320n 0 320.1n {vdd} 400n {vdd} 400.1n 0 480n 0 480.1n {vdd} 560n {vdd}
+ 560.1n 0 640n 0 640.1n {vdd} 720n {vdd} 720.1n 0 800n 0 800.1n {vdd} 880n {vdd}
+ 880.1n 0 960n 0 960.1n {vdd} 1040n {vdd} 1040.1n 0 1120n 0 1120.1n {vdd} 1200n {vdd}
+ 1200.1n 0 1280n 0 1280.1n {vdd} 1360n {vdd} 1360.1n 0 1440n 0 1440.1n {vdd} 1520n {vdd}
+ 1520.1n 0
+ )
ra3 a3_source A3 100
va4 a4_source 0 pwl(
+ 0n 0 400n 0 400.1n {vdd} 560n {vdd} 560.1n 0 720n 0 720.1n {vdd} 880n {vdd}
+ 880.1n 0 1040n 0 1040.1n {vdd} 1200n {vdd} 1200.1n 0 1360n 0 1360.1n {vdd} 1600n {vdd}
+ 1600.1n 0
+ )
ra4 a4_source A4 100
va5 a5_source 0 pwl(
+ 0n 0 560n 0 560.1n {vdd} 880n {vdd} 880.1n 0 1200n 0 1200.1n {vdd} 1520n {vdd}
+ 1520.1n 0
+ )
ra5 a5_source A5 100
vd0 d0_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd}
+ 270.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 330n {vdd}
+ 330.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 370n 0 370.1n {vdd} 380n {vdd}
+ 380.1n 0 390n 0 390.1n {vdd} 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 430n {vdd}
+ 430.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 470n 0 470.1n {vdd} 490n {vdd}
+ 490.1n 0 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0 530n 0 530.1n {vdd} 540n {vdd}
+ 540.1n 0 550n 0 550.1n {vdd} 570n {vdd} 570.1n 0 580n 0 580.1n {vdd} 590n {vdd}
+ 590.1n 0 610n 0 610.1n {vdd} 620n {vdd} 620.1n 0 630n 0 630.1n {vdd} 650n {vdd}
+ 650.1n 0 660n 0 660.1n {vdd} 670n {vdd} 670.1n 0 690n 0 690.1n {vdd} 700n {vdd}
+ 700.1n 0 710n 0 710.1n {vdd} 730n {vdd} 730.1n 0 740n 0 740.1n {vdd} 750n {vdd}
+ 750.1n 0 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0 790n 0 790.1n {vdd} 810n {vdd}
+ 810.1n 0 820n 0 820.1n {vdd} 830n {vdd} 830.1n 0 850n 0 850.1n {vdd} 860n {vdd}
+ 860.1n 0 870n 0 870.1n {vdd} 880n {vdd} 880.1n 0 1520n 0 1520.1n {vdd} 1530n {vdd}
+ 1530.1n 0 1540n 0 1540.1n {vdd} 1550n {vdd} 1550.1n 0
+ )
rd0 d0_source D0 100
vd1 d1_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd}
+ 270.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 330n {vdd}
+ 330.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 370n 0 370.1n {vdd} 380n {vdd}
+ 380.1n 0 390n 0 390.1n {vdd} 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 430n {vdd}
+ 430.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 470n 0 470.1n {vdd} 490n {vdd}
+ 490.1n 0 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0 530n 0 530.1n {vdd} 540n {vdd}
+ 540.1n 0 550n 0 550.1n {vdd} 570n {vdd} 570.1n 0 580n 0 580.1n {vdd} 590n {vdd}
+ 590.1n 0 610n 0 610.1n {vdd} 620n {vdd} 620.1n 0 630n 0 630.1n {vdd} 650n {vdd}
+ 650.1n 0 660n 0 660.1n {vdd} 670n {vdd} 670.1n 0 690n 0 690.1n {vdd} 700n {vdd}
+ 700.1n 0 710n 0 710.1n {vdd} 730n {vdd} 730.1n 0 740n 0 740.1n {vdd} 750n {vdd}
+ 750.1n 0 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0 790n 0 790.1n {vdd} 810n {vdd}
+ 810.1n 0 820n 0 820.1n {vdd} 830n {vdd} 830.1n 0 850n 0 850.1n {vdd} 860n {vdd}
+ 860.1n 0 870n 0 870.1n {vdd} 880n {vdd} 880.1n 0 1520n 0 1520.1n {vdd} 1530n {vdd}
+ 1530.1n 0 1540n 0 1540.1n {vdd} 1550n {vdd} 1550.1n 0
+ )
rd1 d1_source D1 100
vd2 d2_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd}
+ 270.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 330n {vdd}
+ 330.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 370n 0 370.1n {vdd} 380n {vdd}
+ 380.1n 0 390n 0 390.1n {vdd} 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 430n {vdd}
+ 430.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 470n 0 470.1n {vdd} 490n {vdd}
+ 490.1n 0 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0 530n 0 530.1n {vdd} 540n {vdd}
+ 540.1n 0 550n 0 550.1n {vdd} 570n {vdd} 570.1n 0 580n 0 580.1n {vdd} 590n {vdd}
+ 590.1n 0 610n 0 610.1n {vdd} 620n {vdd} 620.1n 0 630n 0 630.1n {vdd} 650n {vdd}
+ 650.1n 0 660n 0 660.1n {vdd} 670n {vdd} 670.1n 0 690n 0 690.1n {vdd} 700n {vdd}
+ 700.1n 0 710n 0 710.1n {vdd} 730n {vdd} 730.1n 0 740n 0 740.1n {vdd} 750n {vdd}
+ 750.1n 0 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0 790n 0 790.1n {vdd} 810n {vdd}
+ 810.1n 0 820n 0 820.1n {vdd} 830n {vdd} 830.1n 0 850n 0 850.1n {vdd} 860n {vdd}
+ 860.1n 0 870n 0 870.1n {vdd} 880n {vdd} 880.1n 0 1520n 0 1520.1n {vdd} 1530n {vdd}
+ 1530.1n 0 1540n 0 1540.1n {vdd} 1550n {vdd} 1550.1n 0
+ )
rd2 d2_source D2 100
vd3 d3_source 0 pwl(
+ 0n 0 240n 0 240.1n {vdd} 250n {vdd} 250.1n 0 260n 0 260.1n {vdd} 270n {vdd}
+ 270.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 330n {vdd}
+ 330.1n 0 340n 0 340.1n {vdd} 350n {vdd} 350.1n 0 370n 0 370.1n {vdd} 380n {vdd}
+ 380.1n 0 390n 0 390.1n {vdd} 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 430n {vdd}
+ 430.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 470n 0 470.1n {vdd} 490n {vdd}
+ 490.1n 0 500n 0 500.1n {vdd} 510n {vdd} 510.1n 0 530n 0 530.1n {vdd} 540n {vdd}
+ 540.1n 0 550n 0 550.1n {vdd} 570n {vdd} 570.1n 0 580n 0 580.1n {vdd} 590n {vdd}
+ 590.1n 0 610n 0 610.1n {vdd} 620n {vdd} 620.1n 0 630n 0 630.1n {vdd} 650n {vdd}
+ 650.1n 0 660n 0 660.1n {vdd} 670n {vdd} 670.1n 0 690n 0 690.1n {vdd} 700n {vdd}
+ 700.1n 0 710n 0 710.1n {vdd} 730n {vdd} 730.1n 0 740n 0 740.1n {vdd} 750n {vdd}
+ 750.1n 0 770n 0 770.1n {vdd} 780n {vdd} 780.1n 0 790n 0 790.1n {vdd} 810n {vdd}
+ 810.1n 0 820n 0 820.1n {vdd} 830n {vdd} 830.1n 0 850n 0 850.1n {vdd} 860n {vdd}
+ 860.1n 0 870n 0 870.1n {vdd} 880n {vdd} 880.1n 0 1520n 0 1520.1n {vdd} 1530n {vdd}
+ 1530.1n 0 1540n 0 1540.1n {vdd} 1550n {vdd} 1550.1n 0
+ )
rd3 d3_source D3 100
.param stop_ns=1605
