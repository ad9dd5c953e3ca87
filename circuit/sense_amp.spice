* Double-tail latch sense amplifier with trim

.subckt sense_amp INP INN SE RD TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 OUT DEC VDD VSS

* Input pair and tail
xinput_p integrate_p INP tail VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.7 mV Vt sigma; about 5 uA/um at most, so gm/Id stays above 13 /V with the gates at vdd
xinput_n integrate_n INN tail VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xinput_p
xtail tail SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel limits the tail to 45-85 uA over the corners

* Integration nodes, reset to vdd while SE is low
xreset_ip integrate_p SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the node with the full trim array on it
xreset_in integrate_n SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xreset_ip
xbase_p integrate_p VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ brings the node to 25 fF with the devices on it
xbase_n integrate_n VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ matches xbase_p
xtrim_p integrate_p TP0 TP1 TP2 TP3 TP4 VDD VSS trim_array
xtrim_n integrate_n TN0 TN1 TN2 TN3 TN4 VDD VSS trim_array

* Latch stage with its own tail
* The integration nodes hold both latch nodes low until they fall, so the latch regenerates on its own
* current rather than through the current-limited input tail.
xse_inv_p se_b SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the latch tail gate
xse_inv_n se_b SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlatch_tail latch_top se_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration current, several times the input tail
xlatch_pp latch_p latch_n latch_top VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS mismatch has no short-channel factor, 11 mV at this area
xlatch_pn latch_n latch_p latch_top VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlatch_pp
xlatch_np latch_p latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice minimum length, 11 mV Vt sigma before the integration gain divides it
xlatch_nn latch_n latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlatch_np
xrelease_p latch_p integrate_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds latch_p low until integrate_p has fallen about 0.8 V
xrelease_n latch_n integrate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xrelease_p

* Decision, high on the side that won
xsense_pp sense_pb latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-up puts the threshold high, so the losing side's bump never trips it
xsense_pn sense_pb latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsense_np sense_nb latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xsense_pp
xsense_nn sense_nb latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xsense_pn
xdecide_pp decide_p sense_pb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two latch inputs
xdecide_pn decide_p sense_pb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdecide_np decide_n sense_nb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xdecide_pp
xdecide_nn decide_n sense_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xdecide_pn

* Decision latch, NOR pair, loaded at every firing
xdec_pa dec_mid dec_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.3528 as=0.4872 pd=3.78 ps=3.94 $ series pair, drives a buf_2 input and 2 fF
xdec_pb DEC decide_n dec_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.3528 pd=3.94 ps=3.78 $ series pair
xdec_na DEC decide_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdec_nb DEC dec_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdecb_pa decb_mid DEC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.3528 as=0.4872 pd=3.78 ps=3.94 $ same as the DEC side, so decide_p and decide_n see equal loads
xdecb_pb dec_b decide_p decb_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.3528 pd=3.94 ps=3.78 $ same as the DEC side
xdecb_na dec_b decide_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdecb_nb dec_b DEC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Read gating, NAND with RD
xset_pa set_b decide_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xset_pb set_b RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xset_na set_b decide_p set_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ series pair
xset_nb set_mid RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ series pair
xclear_pa clear_b decide_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_pa
xclear_pb clear_b RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_pb
xclear_na clear_b decide_n clear_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ matches xset_na
xclear_nb clear_mid RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ matches xset_nb

* Output latch, NAND pair, loaded only in a read
xout_pa OUT set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a buf_4 input and 2 fF
xout_pb OUT out_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xout_pa
xout_na OUT set_b out_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 $ series pair
xout_nb out_mid out_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 $ series pair
xoutb_pa out_b clear_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoutb_pb out_b OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoutb_na out_b clear_b outb_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ series pair
xoutb_nb outb_mid OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ series pair
.ends sense_amp
