* Double-tail sense amplifier with trim

.subckt sense_amp INP INN SE RD TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 OUT DEC VDD VSS

* Input pair
xinput_p integrate_p INP tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA/um at tt, gm/Id 5.2 to 8.8 /V over the corners; the long channel halves the offset spread of a 6/0.15 pair and raises Id/gm, which widens the trim range where the MIM is low
xinput_n integrate_n INN tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinput_p

* Tail, stopped once the latch has decided
* The SE switch sits at the top, so the stack below it is already discharged when SE rises and the
* integration starts without a dead time. A decision on either side opens its stop device, so the
* integration nodes fall only about 1.2 V instead of to VSS.
xtail tail SE switch_bottom VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.3528 pd=3.94 ps=3.78 $ short gate keeps SE's load small; at 0.84 the stack let the widened limit device raise the node slope only to two thirds of what it reaches with the stack at 1.68 (ss_hot, extracted)
xstop_p switch_bottom sense_pb stop_mid VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.3528 as=0.4872 pd=3.78 ps=3.94 $ opens when the INP side wins; as wide as the switch
xstop_n stop_mid sense_nb limit_top VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ opens when the INN side wins; as wide as the switch
xlimit limit_top VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ gate at VDD without loading SE; three times the first width, so the integration nodes fall as fast with the drawn wiring on them as they did without it

* Integration nodes, reset to VDD while SE is low
xreset_ip integrate_p SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a fully discharged node with the full trim array on it (about 80 fF) within 3 ns at ss_cold
xreset_in integrate_n SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xreset_ip
xtrim_p integrate_p TP0 TP1 TP2 TP3 TP4 VDD VSS trim_array
xtrim_n integrate_n TN0 TN1 TN2 TN3 TN4 VDD VSS trim_array

* Latch stage
* Each integration node drives a low-threshold PMOS that charges its latch node once the node has
* fallen about 0.4 V, so the latch draws no current while the integration runs. The upper PMOS of each
* side is cross-coupled, so the losing side's path is cut after the decision and no current flows
* while SE stays high.
xse_inv_p se_b SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the two clear gates
xse_inv_n se_b SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlatch_pp cross_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ with the NMOS pair, sets how fast a balanced latch resolves at ss_cold; wide enough that the drawn wiring on the latch nodes does not dominate
xlatch_pn cross_n latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xlatch_pp
xdetect_p latch_p integrate_p cross_p VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-threshold device, least length; turns on 0.4 V below VDD, where a standard PMOS would need 0.8 V. Its current charges the latch node against the drawn wiring, so it is worth its gate load on the integration node
xdetect_n latch_n integrate_n cross_n VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xdetect_p
xlatch_np latch_p latch_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ regeneration; its mismatch is divided by the integration gain. Low threshold, because near balance at ss_cold both latch nodes rise to about 0.85 V, where a standard NMOS barely conducts and the drawn latch resolved only as SE fell
xlatch_nn latch_n latch_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xlatch_np
xclear_p latch_p se_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the latch while SE is low; low threshold because it shares the latch NMOS diffusion
xclear_n latch_n se_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xclear_p

* Decision, low on the side that won
xsense_pp sense_pb latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; the losing node stays below 0.4 V, under the 0.8 V threshold
xsense_pn sense_pb latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsense_np sense_nb latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xsense_pp
xsense_nn sense_nb latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xsense_pn

* Decision latch, NAND pair, loaded at every firing
xdec_pa DEC sense_pb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; drives a buf_2 input and 2 fF in 60 ps at tt
xdec_pb DEC dec_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdec_na DEC sense_pb dec_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ series pair
xdec_nb dec_mid dec_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ series pair
xdecb_pa dec_b sense_nb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the DEC side, so sense_pb and sense_nb see equal loads
xdecb_pb dec_b DEC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the DEC side
xdecb_na dec_b sense_nb decb_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ series pair
xdecb_nb decb_mid DEC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ series pair

* Read gating, NAND of the latch node with RD
xset_pa set_b latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xset_pb set_b RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xset_na set_b latch_p set_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ series pair; its threshold sits above the losing node's bump
xset_nb set_mid RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ series pair
xclr_pa clear_b latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_pa
xclr_pb clear_b RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_pb
xclr_na clear_b latch_n clear_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ matches xset_na
xclr_nb clear_mid RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ matches xset_nb

* Output latch, NAND pair, loaded only in a read
xout_pa OUT set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; drives a buf_4 input and 2 fF
xout_pb OUT out_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xout_na OUT set_b out_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ series pair
xout_nb out_mid out_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ series pair
xoutb_pa out_b clear_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoutb_pb out_b OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoutb_na out_b clear_b outb_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 $ series pair
xoutb_nb outb_mid OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 $ series pair
.ends sense_amp
