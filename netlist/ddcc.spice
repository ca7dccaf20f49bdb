.subckt ddcc Y1 Y2 Y3 X XF Z IB VDD VSS

* bias reference
xpref IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 5 ua diode, five units
xpbn vbn IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1 ua unit
xnbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 ua sink reference

* folded cascode gate biases
xncp casc_p vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 ua unit
xpcp casc_p casc_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; about 0.2 v across the top sources

* bottom cascode gate, the lower of two diode paths
* the replica path holds fold_e near one input pfet gate-source drop at 0 v common mode, so the
* folding nodes follow the pfet threshold where it is low (ff and fs, hot). the long diode takes
* over where the pfet threshold is high and keeps the bottom mirror in saturation there.
xpcn casc_n IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1 ua unit
xncn casc_n casc_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; ceiling, fold_e near 0.24 v at tt
xncr casc_n casc_n casc_r VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=2 ad=1.131 as=1.131 pd=8.38 ps=8.38  ; near the density of xnce and xncf, so their gate-source drops nearly cancel
xpcr casc_r VSS VSS casc_r sky130_fd_pr__pfet_01v8_lvt w=8 l=0.75 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; input pfet replica, body on its source, denser for fold_e 0.18 v at ff_hot

* class-ab references
xnabp ab_p vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 ua unit
xpabr ab_pr ab_pr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=29 l=1.5 ad=8.41 as=8.41 pd=58.58 ps=58.58  ; about 15 ua in the output pfets at tt, same l
xpabd ab_p ab_p ab_pr VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; copy of the class-ab pfet
xpabn ab_n IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1 ua unit
xnabr ab_nr ab_nr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.1 l=2.7 ad=5.539 as=5.539 pd=38.78 ps=38.78  ; about 15 ua in the output nfets at tt, same l
xnabd ab_n ab_n ab_nr VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of the class-ab nfet

* steering threshold, one overdrive below a wide pfet gate-source drop from vdd
xnsw switch vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 ua unit
xpsw switch switch VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=2 ad=0.7 as=0.7 pd=5.38 ps=5.38  ; about 0.25 v overdrive

* p tails, low vdsat so that pair two keeps its tail at 1.62 v and -40 c
xnbw bias_wide vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 ua unit
xpbw bias_wide bias_wide VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; wide diode, low vdsat
xptail1 tail_p1_s bias_wide VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=4 ad=34.8 as=34.8 pd=240.6 ps=240.6  ; 6.6 ua tail at tt, pair one, long for output resistance
xptail1c tail_p1 casc_ptail tail_p1_s VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6  ; holds the tail while pair one follows the common mode
xptail2 tail_p2_s bias_wide VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=4 ad=34.8 as=34.8 pd=240.6 ps=240.6  ; 6.6 ua tail at tt, pair two
xptail2c tail_p2 casc_ptail tail_p2_s VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6  ; tail cascode, wide for headroom at 1.62 v
xnpt casc_ptail vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 ua unit
xppt casc_ptail casc_ptail VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78  ; splits the headroom evenly, 60 mv margin on tail and cascode at ss_cold

* steering and its cascoded mirror
xpsteer steer switch tail_p1 tail_p1 sky130_fd_pr__pfet_01v8_lvt w=150 l=0.75 ad=43.5 as=43.5 pd=300.6 ps=300.6  ; matches one input pfet
xpct casc_tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1 ua unit
xnct casc_tail casc_tail VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 0.15 v across the mirror
xnsteerc steer casc_tail steer_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; short cascode, low vds on the mirror input
xnsteer steer_s steer VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; steered current in
xntail1 tail_n1_s steer VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=2 ad=6.525 as=6.525 pd=45.58 ps=45.58  ; three quarters, n gm per ua is higher
xntail1c tail_n1 casc_tail tail_n1_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; same cascode as the mirror input
xntail2 tail_n2_s steer VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=2 ad=6.525 as=6.525 pd=45.58 ps=45.58  ; three quarters
xntail2c tail_n2 casc_tail tail_n2_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; same cascode as the mirror input
xnsub2 sub2_s steer VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58  ; the whole steered current
xnsub2c tail_p2 casc_tail sub2_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; same cascode as the mirror input
xnfill fill_s steer VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=2 ad=6.525 as=6.525 pd=45.58 ps=45.58  ; three quarters, the n pull on each folding node
xnfillc steer_p casc_tail fill_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; same cascode as the mirror input
xpfill steer_p steer_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.6 ps=180.6  ; wide, low vdsat at the folding nodes
xpfilla fold_a steer_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.6 ps=180.6  ; matches xpfill
xpfillb fold_b steer_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.6 ps=180.6  ; matches xpfill

* pair one, y1 and y2
xn1a fold_b Y1 tail_n1 tail_n1 sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6  ; weak inversion
xn1b fold_a Y2 tail_n1 tail_n1 sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6  ; matches xn1a
xp1a fold_f Y1 tail_p1 tail_p1 sky130_fd_pr__pfet_01v8_lvt w=150 l=0.75 ad=43.5 as=43.5 pd=300.6 ps=300.6  ; weak inversion
xp1b fold_e Y2 tail_p1 tail_p1 sky130_fd_pr__pfet_01v8_lvt w=150 l=0.75 ad=43.5 as=43.5 pd=300.6 ps=300.6  ; matches xp1a

* pair two, y3 and xf
xn2a fold_b Y3 tail_n2 tail_n2 sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6  ; same as pair one, so that k is 1
xn2b fold_a XF tail_n2 tail_n2 sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6  ; same as pair one, so that k is 1
xp2a fold_f Y3 tail_p2 tail_p2 sky130_fd_pr__pfet_01v8_lvt w=150 l=0.75 ad=43.5 as=43.5 pd=300.6 ps=300.6  ; same as pair one, so that k is 1
xp2b fold_e XF tail_p2 tail_p2 sky130_fd_pr__pfet_01v8_lvt w=150 l=0.75 ad=43.5 as=43.5 pd=300.6 ps=300.6  ; same as pair one, so that k is 1

* folded cascode
xptopa fold_a bias_wide VDD VDD sky130_fd_pr__pfet_01v8_lvt w=164 l=8 ad=47.56 as=47.56 pd=328.58 ps=328.58  ; 4 ua, the floating current, long for loop gain at ff_hot
xptopb fold_b bias_wide VDD VDD sky130_fd_pr__pfet_01v8_lvt w=164 l=8 ad=47.56 as=47.56 pd=328.58 ps=328.58  ; matches xptopa
xpca float_top casc_p fold_a VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58  ; long for loop gain, wide for headroom at ff_hot
xpcb gate_p casc_p fold_b VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58  ; matches xpca
xnce mirror casc_n fold_e VSS sky130_fd_pr__nfet_01v8_lvt w=17.77 l=4 ad=5.1533 as=5.1533 pd=36.12 ps=36.12  ; narrower than xncf, levels fold_e with fold_f against the higher vds on its drain
xncf gate_n casc_n fold_f VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58  ; long for loop gain
xnmire fold_e mirror mir_e_s VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; about 11 ua, small for a fast mirror pole
xnmirf fold_f mirror mir_f_s VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; matches xnmire

* bottom mirror degeneration
* the 44 mv drop is all the headroom that fold_e has left. fold_e must stay near 0.18 v at
* ff_hot, so that pair one keeps 0.09 v across it at 0.1 v common mode.
xrmire mir_e_s VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.34  ; about 4 kohm, gm r near 1.2, on a width the kit draws
xrmirf mir_f_s VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.34  ; matches xrmire

* floating source and class-ab control
xpfs mirror ab_p float_top VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; twice xpab at twice its current, so that float_top sits at gate_p
xnfs float_top ab_n mirror VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; copy of the class-ab pair
xpab gate_n ab_p gate_p VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 2 ua at rest
xnab gate_p ab_n gate_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2 ua at rest

* x output
* keep the output cascodes at l = 2 or shorter. at l = 3 their source pole gave the
* followers with R1 or R2 on x a second unity crossing near 30 mhz.
xpox x_src_p gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=270 l=1.5 ad=78.3 as=78.3 pd=540.58 ps=540.58  ; 15 ua at rest, w/l 180 for a low vdsat at the peak, l = 1.5 for less gate charge, area for the z error current
xpoxc X xgate_p x_src_p VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58  ; regulated, wide for a low vsg at 47 ua
xnoxc X xgate_n x_src_n VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58  ; regulated, as the pfet cascode
xnox x_src_n gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=173 l=2.7 ad=50.17 as=50.17 pd=346.58 ps=346.58  ; 15 ua at rest, w/l 64 for a low vdsat at the peak, area for the z error current, its gate charge offsets part of the pfets' hd2 at x at ff_hot

* z output, a copy of x at the same vds
* the z cascodes are regulated so that each z bottom device sits at the vds of its x copy.
* near a rail they leave saturation and act as pass devices, with the gate pulled to the far rail.
xpoz z_src_p gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=270 l=1.5 ad=78.3 as=78.3 pd=540.58 ps=540.58  ; exact copy of xpox
xpozc Z zgate_p z_src_p VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=0.5 ad=41.76 as=41.76 pd=288.58 ps=288.58  ; wide for a low drop as a pass device, short for less gate charge at the positive peak
xnozc Z zgate_n z_src_n VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58  ; wide for a low drop as a pass device, short for less gate charge at the trough
xnoz z_src_n gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=173 l=2.7 ad=50.17 as=50.17 pd=346.58 ps=346.58  ; exact copy of xnox

* z regulation, p side
* common-gate pair: the diode follows z_src_p and the amplifier compares it with x_src_p.
* both draw the same sink current, so z and x lose the same current.
xprd reg_p reg_p z_src_p VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; sense diode
xpra zgate_p reg_p x_src_p VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matches xprd
xnrd reg_p vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 0.7 ua, long for matching
xnra zgate_p vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches xnrd

* z regulation, n side
xnrsd reg_n reg_n z_src_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; sense diode
xnrsa zgate_n reg_n x_src_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches xnrsd
xprsd reg_n IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; about 0.7 ua, long for matching
xprsa zgate_n IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matches xprsd
* the short pass device leaves zgate_n too light for the loop's dominant pole, 36 deg at ss_cold
xczn zgate_n VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7  ; about 0.1 pf, n-side z regulator margin about 60 deg at every corner

* x regulation, p side
* holds xpox at one vsd at every current, low enough that z can follow it within 0.21 v
* of the rail. the vsd is the gate-source difference of xpxa and xpxd at unequal current
* densities, so it rises with temperature as the output devices' vdsat does.
xpxd regx_p regx_p x_src_p VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; sparse sense diode
xpxa xgate_p regx_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; dense, sets vsd near 0.13 v at tt, 20 mv above the peak vdsat at ff_hot
xnxs regx_p vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches xnrd
xnxb xgate_p vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; about 2.5 ua
xnzd z_src_p vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; takes from z what xpxd takes from x

* x regulation, n side
* the n-side vds stays near 0.17 v. at 0.10 v the buffer kept 20 deg at ss_cold with out
* 0.6 v below vref.
xnxd regx_n regx_n x_src_n VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; sparse sense diode
xnxa xgate_n regx_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; dense, sets vds near 0.17 v at tt
xpxs regx_n IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matches xprsd
xpxb xgate_n IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 2.5 ua
xpzd z_src_n IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; gives z what xpxs gives x
* the sense diode runs below 1 ua, so regx_n is this loop's second pole, close to its crossing.
* xcxn lowers the crossing. keep regx_n short, as 50 ff more there costs 8 deg.
xcxn xgate_n VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7  ; about 0.1 pf, crossing from 16 to 12 mhz

* compensation
* miller caps from x straight to the output gates. the cascode nodes are not low enough in
* impedance at these currents, and split compensation into them rang at 30 to 50 mhz.
* the zero resistors sit near 17.5 kohm. with 1.2 pf and 20 kohm the zero fell under the
* crossing at ss_cold while the output nfet sank 30 ua, and the buffer's crossing doubled.
* the bottom plates face the resistors to keep x light.
xccp X comp_p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  ; 1.2 pf, buffer margin with out 0.6 v above vref at ss_cold_rc_low and ff_hot
xrzp comp_p gate_p VSS sky130_fd_pr__res_high_po w=0.69 l=36  ; about 17.5 kohm, zero above the crossing at ss_cold with 1.2 pf
xccn X comp_n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  ; as xccp
xrzn comp_n gate_n VSS sky130_fd_pr__res_high_po w=0.69 l=36  ; as xrzp
.ends ddcc
