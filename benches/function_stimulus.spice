* Pin stimulus of the function bench, 161 cycles of 8 ns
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
+ 0n 0 192n 0 192.1n {vdd} 1280n {vdd} 1280.1n 0
+ )
rcs cs_source CS 100
vwe we_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 704n {vdd} 704.1n 0 1216n 0 1216.1n {vdd} 1248n {vdd}
+ 1248.1n 0
+ )
rwe we_source WE 100
va0 a0_source 0 pwl(
+ 0n 0 200n 0 200.1n {vdd} 208n {vdd} 208.1n 0 216n 0 216.1n {vdd} 224n {vdd}
+ 224.1n 0 232n 0 232.1n {vdd} 240n {vdd} 240.1n 0 248n 0 248.1n {vdd} 256n {vdd}
+ 256.1n 0 264n 0 264.1n {vdd} 272n {vdd} 272.1n 0 280n 0 280.1n {vdd} 288n {vdd}
+ 288.1n 0 296n 0 296.1n {vdd} 304n {vdd} 304.1n 0 312n 0 312.1n {vdd} 320n {vdd}
+ 320.1n 0 328n 0 328.1n {vdd} 336n {vdd} 336.1n 0 344n 0 344.1n {vdd} 352n {vdd}
+ 352.1n 0 360n 0 360.1n {vdd} 368n {vdd} 368.1n 0 376n 0 376.1n {vdd} 384n {vdd}
+ 384.1n 0 392n 0 392.1n {vdd} 400n {vdd} 400.1n 0 408n 0 408.1n {vdd} 416n {vdd}
+ 416.1n 0 424n 0 424.1n {vdd} 432n {vdd} 432.1n 0 440n 0 440.1n {vdd} 448n {vdd}
+ 448.1n 0 456n 0 456.1n {vdd} 464n {vdd} 464.1n 0 472n 0 472.1n {vdd} 480n {vdd}
+ 480.1n 0 488n 0 488.1n {vdd} 496n {vdd} 496.1n 0 504n 0 504.1n {vdd} 512n {vdd}
+ 512.1n 0 520n 0 520.1n {vdd} 528n {vdd} 528.1n 0 536n 0 536.1n {vdd} 544n {vdd}
+ 544.1n 0 552n 0 552.1n {vdd} 560n {vdd} 560.1n 0 568n 0 568.1n {vdd} 576n {vdd}
+ 576.1n 0 584n 0 584.1n {vdd} 592n {vdd} 592.1n 0 600n 0 600.1n {vdd} 608n {vdd}
+ 608.1n 0 616n 0 616.1n {vdd} 624n {vdd} 624.1n 0 632n 0 632.1n {vdd} 640n {vdd}
+ 640.1n 0 648n 0 648.1n {vdd} 656n {vdd} 656.1n 0 664n 0 664.1n {vdd} 672n {vdd}
+ 672.1n 0 680n 0 680.1n {vdd} 688n {vdd} 688.1n 0 696n 0 696.1n {vdd} 704n {vdd}
+ 704.1n 0 712n 0 712.1n {vdd} 720n {vdd} 720.1n 0 728n 0 728.1n {vdd} 736n {vdd}
+ 736.1n 0 744n 0 744.1n {vdd} 752n {vdd} 752.1n 0 760n 0 760.1n {vdd} 768n {vdd}
+ 768.1n 0 776n 0 776.1n {vdd} 784n {vdd} 784.1n 0 792n 0 792.1n {vdd} 800n {vdd}
+ 800.1n 0 808n 0 808.1n {vdd} 816n {vdd} 816.1n 0 824n 0 824.1n {vdd} 832n {vdd}
+ 832.1n 0 840n 0 840.1n {vdd} 848n {vdd} 848.1n 0 856n 0 856.1n {vdd} 864n {vdd}
+ 864.1n 0 872n 0 872.1n {vdd} 880n {vdd} 880.1n 0 888n 0 888.1n {vdd} 896n {vdd}
+ 896.1n 0 904n 0 904.1n {vdd} 912n {vdd} 912.1n 0 920n 0 920.1n {vdd} 928n {vdd}
+ 928.1n 0 936n 0 936.1n {vdd} 944n {vdd} 944.1n 0 952n 0 952.1n {vdd} 960n {vdd}
+ 960.1n 0 968n 0 968.1n {vdd} 976n {vdd} 976.1n 0 984n 0 984.1n {vdd} 992n {vdd}
+ 992.1n 0 1000n 0 1000.1n {vdd} 1008n {vdd} 1008.1n 0 1016n 0 1016.1n {vdd} 1024n {vdd}
+ 1024.1n 0 1032n 0 1032.1n {vdd} 1040n {vdd} 1040.1n 0 1048n 0 1048.1n {vdd} 1056n {vdd}
+ 1056.1n 0 1064n 0 1064.1n {vdd} 1072n {vdd} 1072.1n 0 1080n 0 1080.1n {vdd} 1088n {vdd}
+ 1088.1n 0 1096n 0 1096.1n {vdd} 1104n {vdd} 1104.1n 0 1112n 0 1112.1n {vdd} 1120n {vdd}
+ 1120.1n 0 1128n 0 1128.1n {vdd} 1136n {vdd} 1136.1n 0 1144n 0 1144.1n {vdd} 1152n {vdd}
+ 1152.1n 0 1160n 0 1160.1n {vdd} 1168n {vdd} 1168.1n 0 1176n 0 1176.1n {vdd} 1184n {vdd}
+ 1184.1n 0 1192n 0 1192.1n {vdd} 1200n {vdd} 1200.1n 0 1208n 0 1208.1n {vdd} 1216n {vdd}
+ 1216.1n 0 1224n 0 1224.1n {vdd} 1232n {vdd} 1232.1n 0 1240n 0 1240.1n {vdd} 1248n {vdd}
+ 1248.1n 0 1256n 0 1256.1n {vdd} 1264n {vdd} 1264.1n 0 1272n 0 1272.1n {vdd} 1280n {vdd}
+ 1280.1n 0
+ )
ra0 a0_source A0 100
va1 a1_source 0 pwl(
+ 0n 0 208n 0 208.1n {vdd} 224n {vdd} 224.1n 0 240n 0 240.1n {vdd} 256n {vdd}
+ 256.1n 0 272n 0 272.1n {vdd} 288n {vdd} 288.1n 0 304n 0 304.1n {vdd} 320n {vdd}
+ 320.1n 0 336n 0 336.1n {vdd} 352n {vdd} 352.1n 0 368n 0 368.1n {vdd} 384n {vdd}
+ 384.1n 0 400n 0 400.1n {vdd} 416n {vdd} 416.1n 0 432n 0 432.1n {vdd} 448n {vdd}
+ 448.1n 0 464n 0 464.1n {vdd} 480n {vdd} 480.1n 0 496n 0 496.1n {vdd} 512n {vdd}
+ 512.1n 0 528n 0 528.1n {vdd} 544n {vdd} 544.1n 0 560n 0 560.1n {vdd} 576n {vdd}
+ 576.1n 0 592n 0 592.1n {vdd} 608n {vdd} 608.1n 0 624n 0 624.1n {vdd} 640n {vdd}
+ 640.1n 0 656n 0 656.1n {vdd} 672n {vdd} 672.1n 0 688n 0 688.1n {vdd} 704n {vdd}
+ 704.1n 0 720n 0 720.1n {vdd} 736n {vdd} 736.1n 0 752n 0 752.1n {vdd} 768n {vdd}
+ 768.1n 0 784n 0 784.1n {vdd} 800n {vdd} 800.1n 0 816n 0 816.1n {vdd} 832n {vdd}
+ 832.1n 0 848n 0 848.1n {vdd} 864n {vdd} 864.1n 0 880n 0 880.1n {vdd} 896n {vdd}
+ 896.1n 0 912n 0 912.1n {vdd} 928n {vdd} 928.1n 0 944n 0 944.1n {vdd} 960n {vdd}
+ 960.1n 0 976n 0 976.1n {vdd} 992n {vdd} 992.1n 0 1008n 0 1008.1n {vdd} 1024n {vdd}
+ 1024.1n 0 1040n 0 1040.1n {vdd} 1056n {vdd} 1056.1n 0 1072n 0 1072.1n {vdd} 1088n {vdd}
+ 1088.1n 0 1104n 0 1104.1n {vdd} 1120n {vdd} 1120.1n 0 1136n 0 1136.1n {vdd} 1152n {vdd}
+ 1152.1n 0 1168n 0 1168.1n {vdd} 1184n {vdd} 1184.1n 0 1200n 0 1200.1n {vdd} 1216n {vdd}
+ 1216.1n 0 1232n 0 1232.1n {vdd} 1248n {vdd} 1248.1n 0 1264n 0 1264.1n {vdd} 1280n {vdd}
+ 1280.1n 0
+ )
ra1 a1_source A1 100
va2 a2_source 0 pwl(
+ 0n 0 224n 0 224.1n {vdd} 256n {vdd} 256.1n 0 288n 0 288.1n {vdd} 320n {vdd}
+ 320.1n 0 352n 0 352.1n {vdd} 384n {vdd} 384.1n 0 416n 0 416.1n {vdd} 448n {vdd}
+ 448.1n 0 480n 0 480.1n {vdd} 512n {vdd} 512.1n 0 544n 0 544.1n {vdd} 576n {vdd}
+ 576.1n 0 608n 0 608.1n {vdd} 640n {vdd} 640.1n 0 672n 0 672.1n {vdd} 704n {vdd}
+ 704.1n 0 736n 0 736.1n {vdd} 768n {vdd} 768.1n 0 800n 0 800.1n {vdd} 832n {vdd}
+ 832.1n 0 864n 0 864.1n {vdd} 896n {vdd} 896.1n 0 928n 0 928.1n {vdd} 960n {vdd}
+ 960.1n 0 992n 0 992.1n {vdd} 1024n {vdd} 1024.1n 0 1056n 0 1056.1n {vdd} 1088n {vdd}
+ 1088.1n 0 1120n 0 1120.1n {vdd} 1152n {vdd} 1152.1n 0 1184n 0 1184.1n {vdd} 1280n {vdd}
+ 1280.1n 0
+ )
ra2 a2_source A2 100
va3 a3_source 0 pwl(
+ 0n 0 256n 0 256.1n {vdd} 320n {vdd} 320.1n 0 384n 0 384.1n {vdd} 448n {vdd}
+ 448.1n 0 512n 0 512.1n {vdd} 576n {vdd} 576.1n 0 640n 0 640.1n {vdd} 704n {vdd}
+ 704.1n 0 768n 0 768.1n {vdd} 832n {vdd} 832.1n 0 896n 0 896.1n {vdd} 960n {vdd}
+ 960.1n 0 1024n 0 1024.1n {vdd} 1088n {vdd} 1088.1n 0 1152n 0 1152.1n {vdd} 1216n {vdd}
+ 1216.1n 0
+ )
ra3 a3_source A3 100
va4 a4_source 0 pwl(
+ 0n 0 320n 0 320.1n {vdd} 448n {vdd} 448.1n 0 576n 0 576.1n {vdd} 704n {vdd}
+ 704.1n 0 832n 0 832.1n {vdd} 960n {vdd} 960.1n 0 1088n 0 1088.1n {vdd} 1280n {vdd}
+ 1280.1n 0
+ )
ra4 a4_source A4 100
va5 a5_source 0 pwl(
+ 0n 0 448n 0 448.1n {vdd} 704n {vdd} 704.1n 0 960n 0 960.1n {vdd} 1216n {vdd}
+ 1216.1n 0
+ )
ra5 a5_source A5 100
vd0 d0_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0 208n 0 208.1n {vdd} 216n {vdd}
+ 216.1n 0 232n 0 232.1n {vdd} 240n {vdd} 240.1n 0 248n 0 248.1n {vdd} 264n {vdd}
+ 264.1n 0 272n 0 272.1n {vdd} 280n {vdd} 280.1n 0 296n 0 296.1n {vdd} 304n {vdd}
+ 304.1n 0 312n 0 312.1n {vdd} 328n {vdd} 328.1n 0 336n 0 336.1n {vdd} 344n {vdd}
+ 344.1n 0 360n 0 360.1n {vdd} 368n {vdd} 368.1n 0 376n 0 376.1n {vdd} 392n {vdd}
+ 392.1n 0 400n 0 400.1n {vdd} 408n {vdd} 408.1n 0 424n 0 424.1n {vdd} 432n {vdd}
+ 432.1n 0 440n 0 440.1n {vdd} 456n {vdd} 456.1n 0 464n 0 464.1n {vdd} 472n {vdd}
+ 472.1n 0 488n 0 488.1n {vdd} 496n {vdd} 496.1n 0 504n 0 504.1n {vdd} 520n {vdd}
+ 520.1n 0 528n 0 528.1n {vdd} 536n {vdd} 536.1n 0 552n 0 552.1n {vdd} 560n {vdd}
+ 560.1n 0 568n 0 568.1n {vdd} 584n {vdd} 584.1n 0 592n 0 592.1n {vdd} 600n {vdd}
+ 600.1n 0 616n 0 616.1n {vdd} 624n {vdd} 624.1n 0 632n 0 632.1n {vdd} 648n {vdd}
+ 648.1n 0 656n 0 656.1n {vdd} 664n {vdd} 664.1n 0 680n 0 680.1n {vdd} 688n {vdd}
+ 688.1n 0 696n 0 696.1n {vdd} 704n {vdd} 704.1n 0 1216n 0 1216.1n {vdd} 1224n {vdd}
+ 1224.1n 0 1232n 0 1232.1n {vdd} 1240n {vdd} 1240.1n 0
+ )
rd0 d0_source D0 100
vd1 d1_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0 208n 0 208.1n {vdd} 216n {vdd}
+ 216.1n 0 232n 0 232.1n {vdd} 240n {vdd} 240.1n 0 248n 0 248.1n {vdd} 264n {vdd}
+ 264.1n 0 272n 0 272.1n {vdd} 280n {vdd} 280.1n 0 296n 0 296.1n {vdd} 304n {vdd}
+ 304.1n 0 312n 0 312.1n {vdd} 328n {vdd} 328.1n 0 336n 0 336.1n {vdd} 344n {vdd}
+ 344.1n 0 360n 0 360.1n {vdd} 368n {vdd} 368.1n 0 376n 0 376.1n {vdd} 392n {vdd}
+ 392.1n 0 400n 0 400.1n {vdd} 408n {vdd} 408.1n 0 424n 0 424.1n {vdd} 432n {vdd}
+ 432.1n 0 440n 0 440.1n {vdd} 456n {vdd} 456.1n 0 464n 0 464.1n {vdd} 472n {vdd}
+ 472.1n 0 488n 0 488.1n {vdd} 496n {vdd} 496.1n 0 504n 0 504.1n {vdd} 520n {vdd}
+ 520.1n 0 528n 0 528.1n {vdd} 536n {vdd} 536.1n 0 552n 0 552.1n {vdd} 560n {vdd}
+ 560.1n 0 568n 0 568.1n {vdd} 584n {vdd} 584.1n 0 592n 0 592.1n {vdd} 600n {vdd}
+ 600.1n 0 616n 0 616.1n {vdd} 624n {vdd} 624.1n 0 632n 0 632.1n {vdd} 648n {vdd}
+ 648.1n 0 656n 0 656.1n {vdd} 664n {vdd} 664.1n 0 680n 0 680.1n {vdd} 688n {vdd}
+ 688.1n 0 696n 0 696.1n {vdd} 704n {vdd} 704.1n 0 1216n 0 1216.1n {vdd} 1224n {vdd}
+ 1224.1n 0 1232n 0 1232.1n {vdd} 1240n {vdd} 1240.1n 0
+ )
rd1 d1_source D1 100
vd2 d2_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0 208n 0 208.1n {vdd} 216n {vdd}
+ 216.1n 0 232n 0 232.1n {vdd} 240n {vdd} 240.1n 0 248n 0 248.1n {vdd} 264n {vdd}
+ 264.1n 0 272n 0 272.1n {vdd} 280n {vdd} 280.1n 0 296n 0 296.1n {vdd} 304n {vdd}
+ 304.1n 0 312n 0 312.1n {vdd} 328n {vdd} 328.1n 0 336n 0 336.1n {vdd} 344n {vdd}
+ 344.1n 0 360n 0 360.1n {vdd} 368n {vdd} 368.1n 0 376n 0 376.1n {vdd} 392n {vdd}
+ 392.1n 0 400n 0 400.1n {vdd} 408n {vdd} 408.1n 0 424n 0 424.1n {vdd} 432n {vdd}
+ 432.1n 0 440n 0 440.1n {vdd} 456n {vdd} 456.1n 0 464n 0 464.1n {vdd} 472n {vdd}
+ 472.1n 0 488n 0 488.1n {vdd} 496n {vdd} 496.1n 0 504n 0 504.1n {vdd} 520n {vdd}
+ 520.1n 0 528n 0 528.1n {vdd} 536n {vdd} 536.1n 0 552n 0 552.1n {vdd} 560n {vdd}
+ 560.1n 0 568n 0 568.1n {vdd} 584n {vdd} 584.1n 0 592n 0 592.1n {vdd} 600n {vdd}
+ 600.1n 0 616n 0 616.1n {vdd} 624n {vdd} 624.1n 0 632n 0 632.1n {vdd} 648n {vdd}
+ 648.1n 0 656n 0 656.1n {vdd} 664n {vdd} 664.1n 0 680n 0 680.1n {vdd} 688n {vdd}
+ 688.1n 0 696n 0 696.1n {vdd} 704n {vdd} 704.1n 0 1216n 0 1216.1n {vdd} 1224n {vdd}
+ 1224.1n 0 1232n 0 1232.1n {vdd} 1240n {vdd} 1240.1n 0
+ )
rd2 d2_source D2 100
vd3 d3_source 0 pwl(
+ 0n 0 192n 0 192.1n {vdd} 200n {vdd} 200.1n 0 208n 0 208.1n {vdd} 216n {vdd}
+ 216.1n 0 232n 0 232.1n {vdd} 240n {vdd} 240.1n 0 248n 0 248.1n {vdd} 264n {vdd}
+ 264.1n 0 272n 0 272.1n {vdd} 280n {vdd} 280.1n 0 296n 0 296.1n {vdd} 304n {vdd}
+ 304.1n 0 312n 0 312.1n {vdd} 328n {vdd} 328.1n 0 336n 0 336.1n {vdd} 344n {vdd}
+ 344.1n 0 360n 0 360.1n {vdd} 368n {vdd} 368.1n 0 376n 0 376.1n {vdd} 392n {vdd}
+ 392.1n 0 400n 0 400.1n {vdd} 408n {vdd} 408.1n 0 424n 0 424.1n {vdd} 432n {vdd}
+ 432.1n 0 440n 0 440.1n {vdd} 456n {vdd} 456.1n 0 464n 0 464.1n {vdd} 472n {vdd}
+ 472.1n 0 488n 0 488.1n {vdd} 496n {vdd} 496.1n 0 504n 0 504.1n {vdd} 520n {vdd}
+ 520.1n 0 528n 0 528.1n {vdd} 536n {vdd} 536.1n 0 552n 0 552.1n {vdd} 560n {vdd}
+ 560.1n 0 568n 0 568.1n {vdd} 584n {vdd} 584.1n 0 592n 0 592.1n {vdd} 600n {vdd}
+ 600.1n 0 616n 0 616.1n {vdd} 624n {vdd} 624.1n 0 632n 0 632.1n {vdd} 648n {vdd}
+ 648.1n 0 656n 0 656.1n {vdd} 664n {vdd} 664.1n 0 680n 0 680.1n {vdd} 688n {vdd}
+ 688.1n 0 696n 0 696.1n {vdd} 704n {vdd} 704.1n 0 1216n 0 1216.1n {vdd} 1224n {vdd}
+ 1224.1n 0 1232n 0 1232.1n {vdd} 1240n {vdd} 1240.1n 0
+ )
rd3 d3_source D3 100
.param stop_ns=1284
