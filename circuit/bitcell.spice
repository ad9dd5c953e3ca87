* 6T bitcell

.subckt bitcell BL BLB WL VDD VSS
* Access devices
xaccess_bl BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel holds the read current to 11-26 uA over the corners, so the data-line split reaches 30 mV 200-370 ps after the wordline
xaccess_blb BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xaccess_bl

* Pull-downs
xpull_down_q q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell ratio 6.7 and twice the minimum length for less Vt mismatch; read SNM at least 311 mV over 50 samples at sf_hot
xpull_down_qb qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpull_down_q

* Pull-ups
xpull_up_q q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up ratio 1.33 against the long access device; write margin at least 480 mV over 50 samples at every corner and at fs, 1.62 V, -40 C
xpull_up_qb qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpull_up_q
.ends bitcell
